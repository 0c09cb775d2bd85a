* dcd.sp   duty detector decisions at 48 and 52 %
* ----------------------------------------------------------------------------
* The detector pair alone is fed 48 % and 52 % clocks at 800 MHz through
* 50 ohm into the 200 fF of the clock tree, and swaps its inputs halfway.
* ----------------------------------------------------------------------------

.option method=trap noinit

* supply
Vsup vdd 0 {vdd}

* clocks at 48 % and 52 %
Vlo  slo 0 pulse(0 {vdd} 0.2n 50p 50p 550p 1.25n)
Vhi  shi 0 pulse(0 {vdd} 0.2n 50p 50p 600p 1.25n)
Rlo  slo clo 50
Rhi  shi chi 50
Clo  clo 0 200f
Chi  chi 0 200f

* swap low, then high
Vsw  sw  0 pulse(0 {vdd} 320n 50p 50p 1u 2u)
Xdlo vdd 0 clo sw dlo dcd
Xdhi vdd 0 chi sw dhi dcd

.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
tran 25p 345n 0 25p
let vs  = v(vdd)[0]
let v20 = 0.2 * vs
let v80 = 0.8 * vs
let dlo0 = -1
let dhi0 = -1
let dlo1 = -1
let dhi1 = -1
meas tran dlo0 find v(dlo) at=320n
meas tran dhi0 find v(dhi) at=320n
meas tran dlo1 find v(dlo) at=344n
meas tran dhi1 find v(dhi) at=344n
let dcd_ok = 0
if dlo0 < 0 | dhi0 < 0 | dlo1 < 0 | dhi1 < 0
  echo "dcd: a decision was not measured"
  quit 1
end
if dlo0 < v20
  if dlo1 < v20
    if dhi0 > v80
      if dhi1 > v80
        let dcd_ok = 1
      end
    end
  end
end
print dlo0 dhi0 dlo1 dhi1 dcd_ok
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc

.end
