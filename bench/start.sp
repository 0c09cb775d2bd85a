start: ring mode after release from the power-up state
* -----------------------------------------------------------------------------
* start.sp   ring start-up from power-up and mode check
* -----------------------------------------------------------------------------

.param tramp=20n trel=640n tstop=740n tedge=50p

* supply ramp
Vdd    vdd    0  pwl 0 0 {tramp} {vdd}

* sequencer outputs, high levels follow the supply ramp
Vpre   pres   0  pwl 0 0 {tramp} {vdd}
Vrst   rsts   0  pwl 0 0 {tramp} {vdd} {trel} {vdd} {trel+tedge} 0
Ven    ens    0  pwl 0 0 {trel} 0 {trel+tedge} {vdd}
Vhi    his    0  pwl 0 0 {tramp} {vdd}
Rpre   pres   vc_preset  200
Rrst   rsts   ring_rst   200
Ren    ens    ring_en    200
Rhi    his    hi         200
Rlo    0      lo         200

* pump idle at code 7 with the preset on, band code 8
Xcp    vdd 0 lo hi lo hi hi hi hi lo lo lo lo vc_preset vctrl cp
Xlpf   vdd 0 vctrl lpf
Xbias  vdd 0 vctrl vtail vtailp vbias
Xring  vdd 0 vtail vtailp lo lo lo hi ring_en ring_rst
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring

* one inverter on every tap, the mode check on ph0, ph5 and ph4
XL0    ph0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_1
XL1    ph1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_1
XL2    ph2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1
XL3    ph3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_1
XL4    ph4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_1
XL5    ph5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_1
XL6    ph6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_1
XL7    ph7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_1
XL8    ph8 0 0 vdd vdd y8 sky130_fd_sc_hd__inv_1
Xchk   vdd 0 ph0 ph5 ph4 mode_ok modechk
Cok    mode_ok 0 5f

* filter discharged at power-up
.ic v(vctrl)=0 v(xlpf.zero)=0

.options method=trap klu
.tran 100p {tstop} uic

* its first rise, 1 ns before release, ends the hold
Vtick  tick   0  pulse(0 1 {trel-1n} 25p 25p 0 50p)
Rtick  tick   0  1k

.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit

* The hold before release only charges the filter through the preset, so
* it runs with the step limit lifted to tstop/50. ngspice rereads the limit
* on resume, so the ring runs at 100 ps again from the tick onward.
set nostepsizelimit
stop when v(tick) > 0.5
run
unset nostepsizelimit
delete all
resume

* sentinels: a measure that fails leaves its name at -1
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let tend = time[length(time)-1]
let tfrom = tend - 40e-9
let vcrel = -1
let t0 = -1
let t4 = -1
meas tran vcrel find v(vctrl) at=639.9n
meas tran t0 when v(ph0)=vh rise=1 td=tfrom
meas tran t4 when v(ph0)=vh rise=5 td=tfrom

* first rise of every tap after ph0's, as a phase of the cycle
let nominal = vector(9)
let phase = vector(9)
let tr = vector(9)
let k = 0
while k < 9
  let nominal[k] = 200*k - 360*floor(200*k/360)
  let tk = -1
  meas tran tk when v(ph{$&k})=vh rise=1 td=t0
  let tr[k] = tk
  let k = k + 1
end
let period = (t4 - t0)/4
let ok_meas = (t0 gt 0) & (t4 gt t0) & (vcrel gt -1)
let k = 0
while k < 9
  let ok_meas = ok_meas & (tr[k] ge t0)
  let k = k + 1
end

* primary order: every tap within 20 degrees of its place, half the spacing
let mode_taps = 0
if ok_meas
  let mode_taps = 1
  let k = 0
  while k < 9
    let x = 360*(tr[k] - t0)/period
    let x = x - 360*floor(x/360)
    let err = x - nominal[k]
    let err = err - 360*floor((err + 180)/360)
    let phase[k] = x
    if abs(err) gt 20
      let mode_taps = 0
    end
    let k = k + 1
  end
end

* mode_ok must hold over the last 20 ns
let ok1 = -1
let ok2 = -1
meas tran ok1 find v(mode_ok) at=720n
meas tran ok2 find v(mode_ok) at=739n
let mode_modechk = (ok1 gt vh) & (ok2 gt vh)
let primary_mode = mode_taps & mode_modechk & ok_meas
let f_mhz = 1e-6/period

if ok_meas
  let k = 0
  while k < 9
    let x = phase[k]
    echo "ph$&k at $&x deg"
    let k = k + 1
  end
end
echo "primary_mode = $&primary_mode"
echo "mode_modechk = $&mode_modechk"
echo "mode_taps = $&mode_taps"
echo "vctrl_at_release_v = $&vcrel"
if ok_meas
  echo "f_mhz = $&f_mhz"
end
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
