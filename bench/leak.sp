leak: pump idle current into vctrl with the preset off
* ---------------------------------------------------------------------------
* leak.sp   pump and preset leak into vctrl
* ---------------------------------------------------------------------------

.param code=9

* supply and static controls
Vdd    vdd    0 {vdd}
Vup    up     0 0
Vupb   upb    0 {vdd}
Vdn    dn     0 0
Vdnb   dnb    0 {vdd}
Vc0    icp0   0 {vdd*(code-2*floor(code/2))}
Vc1    icp1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2    icp2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3    icp3   0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4    icp4   0 {vdd*floor(code/16)}
Ven    pen    0 {vdd}
Vcut   cut    0 0
Vpre   vcpre  0 0

* vctrl held by a stiff source, whose current is the leak
Xcp    vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 pen cut vcpre vctrl cp
Vvc    vctrl  0 0.85

.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
let vtop   = @vdd[dc]
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
let idle   = vector(3)
let off    = vector(3)
let k = 0
let lv = 0

* pump enabled and idle, then disabled
while k < 3
  let lv = levels[k]
  alter vvc dc = $&lv
  alter ven dc = $&vtop
  op
  let idle[k] = i(vvc)
  alter ven dc = 0
  op
  let off[k] = i(vvc)
  let k = k + 1
end
print idle off

let leak_na = 0
let k = 0
while k < 3
  if abs(idle[k]) > leak_na
    let leak_na = abs(idle[k])
  end
  if abs(off[k]) > leak_na
    let leak_na = abs(off[k])
  end
  let k = k + 1
end
let leak_na = 1e9*leak_na
let leak_idle_045_na = 1e9*idle[0]
let leak_idle_125_na = 1e9*idle[2]
echo "leak_na = $&leak_na"
echo "leak_idle_045_na = $&leak_idle_045_na"
echo "leak_idle_125_na = $&leak_idle_125_na"
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
