modechk: tap order read from stand-in rings of every mode
* -----------------------------------------------------------------------------
* modechk.sp   mode check against stand-in taps of every phase order
* -----------------------------------------------------------------------------

.param cn=0

* A nine-stage ring of kit inverters runs in the primary order, node i lagging
* node i-1 by 200 degrees. Mode m places ta on node m and tb on node 8m mod 9
* with tclk on node 0, which reproduces the tap order of that mode.
Vdd    vdd    0  {vdd}
XS0    n8 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_16
XS1    n0 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_16
XS2    n1 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_16
XS3    n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_16
XS4    n3 0 0 vdd vdd n4 sky130_fd_sc_hd__inv_16
XS5    n4 0 0 vdd vdd n5 sky130_fd_sc_hd__inv_16
XS6    n5 0 0 vdd vdd n6 sky130_fd_sc_hd__inv_16
XS7    n6 0 0 vdd vdd n7 sky130_fd_sc_hd__inv_16
XS8    n7 0 0 vdd vdd n8 sky130_fd_sc_hd__inv_16
C0     n0 0 {cn}
C1     n1 0 {cn}
C2     n2 0 {cn}
C3     n3 0 {cn}
C4     n4 0 {cn}
C5     n5 0 {cn}
C6     n6 0 {cn}
C7     n7 0 {cn}
C8     n8 0 {cn}

* checks: split modes m = 2 and 8, reversed order m = 4, third harmonic m = 6
XM2    vdd 0 n0 n2 n7 ok2 modechk
XM4    vdd 0 n0 n4 n5 ok4 modechk
XM5    vdd 0 n0 n5 n4 ok5 modechk
XM6    vdd 0 n0 n6 n3 ok6 modechk
XM8    vdd 0 n0 n8 n1 ok8 modechk
CO2    ok2 0 5f
CO4    ok4 0 5f
CO5    ok5 0 5f
CO6    ok6 0 5f
CO8    ok8 0 5f

* equal loads: every node carries five mode-check inputs
XD1a   n1 0 0 vdd vdd d1a sky130_fd_sc_hd__buf_1
XD1b   n1 0 0 vdd vdd d1b sky130_fd_sc_hd__buf_1
XD1c   n1 0 0 vdd vdd d1c sky130_fd_sc_hd__buf_1
XD1d   n1 0 0 vdd vdd d1d sky130_fd_sc_hd__buf_1
XD2a   n2 0 0 vdd vdd d2a sky130_fd_sc_hd__buf_1
XD2b   n2 0 0 vdd vdd d2b sky130_fd_sc_hd__buf_1
XD2c   n2 0 0 vdd vdd d2c sky130_fd_sc_hd__buf_1
XD2d   n2 0 0 vdd vdd d2d sky130_fd_sc_hd__buf_1
XD3a   n3 0 0 vdd vdd d3a sky130_fd_sc_hd__buf_1
XD3b   n3 0 0 vdd vdd d3b sky130_fd_sc_hd__buf_1
XD3c   n3 0 0 vdd vdd d3c sky130_fd_sc_hd__buf_1
XD3d   n3 0 0 vdd vdd d3d sky130_fd_sc_hd__buf_1
XD4a   n4 0 0 vdd vdd d4a sky130_fd_sc_hd__buf_1
XD4b   n4 0 0 vdd vdd d4b sky130_fd_sc_hd__buf_1
XD4c   n4 0 0 vdd vdd d4c sky130_fd_sc_hd__buf_1
XD5a   n5 0 0 vdd vdd d5a sky130_fd_sc_hd__buf_1
XD5b   n5 0 0 vdd vdd d5b sky130_fd_sc_hd__buf_1
XD5c   n5 0 0 vdd vdd d5c sky130_fd_sc_hd__buf_1
XD6a   n6 0 0 vdd vdd d6a sky130_fd_sc_hd__buf_1
XD6b   n6 0 0 vdd vdd d6b sky130_fd_sc_hd__buf_1
XD6c   n6 0 0 vdd vdd d6c sky130_fd_sc_hd__buf_1
XD6d   n6 0 0 vdd vdd d6d sky130_fd_sc_hd__buf_1
XD7a   n7 0 0 vdd vdd d7a sky130_fd_sc_hd__buf_1
XD7b   n7 0 0 vdd vdd d7b sky130_fd_sc_hd__buf_1
XD7c   n7 0 0 vdd vdd d7c sky130_fd_sc_hd__buf_1
XD7d   n7 0 0 vdd vdd d7d sky130_fd_sc_hd__buf_1
XD8a   n8 0 0 vdd vdd d8a sky130_fd_sc_hd__buf_1
XD8b   n8 0 0 vdd vdd d8b sky130_fd_sc_hd__buf_1
XD8c   n8 0 0 vdd vdd d8c sky130_fd_sc_hd__buf_1
XD8d   n8 0 0 vdd vdd d8d sky130_fd_sc_hd__buf_1

.ic v(n0)={vdd} v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(n5)=0 v(n6)={vdd} v(n7)=0 v(n8)={vdd}
.options method=trap
.tran 12p 12n uic

* Two runs: bare nodes for the fastest ring, 270 fF for the slowest, each with
* its step limit near a fiftieth of its period at tt. The ring starts in its
* primary order, so it has settled by 500 steps, about 10 periods at tt, where
* its frequency is counted over two periods. The run then stops 3.6 periods
* on, by the period read before the count, and the checks are read there.
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit
let cnode = vector(2)
let cnode[0] = 0
let cnode[1] = 270e-15
let fstep = vector(2)
let fstep[0] = 12e-12
let fstep[1] = 60e-12
let j = 0
while j < 2
  let c = cnode[j]
  let s = fstep[j]
  let tlen = 50*s*20
  let tmid = 0.5*tlen
  let tlook = 0.25*tlen
  alterparam cn = $&c
  reset
  delete all
  stop when time > $&tmid
  tran $&s $&tlen uic
  let vh = 0.5*v(vdd)[0]
  let p0 = 0
  let p1 = 0
  meas tran p0 when v(n0)=vh rise=1 td=tlook
  meas tran p1 when v(n0)=vh rise=2 td=tlook
  let tend = tmid + 3.6*(p1 - p0)
  delete all
  stop when time > $&tend
  resume
  let tsamp = time[length(time)-1] - 2*s
  let t0 = -1
  let t2 = -1
  meas tran t0 when v(n0)=vh rise=1 td=tmid
  meas tran t2 when v(n0)=vh rise=3 td=tmid
  let fr = 2e-6/(t2 - t0)
  let errors = 0
  foreach m 2 4 6 8
    let okm = -1
    meas tran okm find v(ok$m) at=tsamp
    let errors = errors + (okm gt vh) + (okm lt -0.5)
  end
  let okp = -1
  meas tran okp find v(ok5) at=tsamp
  let errors = errors + (okp lt vh)
  if j eq 0
    echo "f_fast_mhz = $&fr"
    echo "order_errors_fast = $&errors"
  else
    echo "f_slow_mhz = $&fr"
    echo "order_errors_slow = $&errors"
  end
  let j = j + 1
end
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
