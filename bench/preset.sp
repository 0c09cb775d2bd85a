preset: vctrl preset time into a bare capacitor and into the filter
* ---------------------------------------------------------------------------
* preset.sp   vctrl preset settling bench
* ---------------------------------------------------------------------------

.param code=5

* supply and sequencer outputs, pump off as during the preset
Vdd    vdd    0 {vdd}
Vpre   pres   0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
Rpre   pres   vc_preset 200
Rup    0      lo 200
Rhi    hi     vdd 200

* pump code bits
Vc0    icp0   0 {vdd*(code-2*floor(code/2))}
Vc1    icp1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2    icp2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3    icp3   0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4    icp4   0 {vdd*floor(code/16)}

* one pump into C1 plus C2 alone, one into the filter and the ring bias
Xcpa   vdd 0 lo hi lo hi icp0 icp1 icp2 icp3 icp4 lo lo vc_preset vbare cp
Cbare  vbare  0 28.7p
Xcpb   vdd 0 lo hi lo hi icp0 icp1 icp2 icp3 icp4 lo lo vc_preset vctrl cp
Xlpf   vdd 0 vctrl lpf
Xbias  vdd 0 vctrl vtail vtailp vbias

* filter discharged at power-up
.ic v(vbare)=0 v(vctrl)=0 v(xlpf.zero)=0

.options method=trap
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
tran 1n 3u 0 2n

* settled when within 5 mV of the level at the end of the run
meas tran level_bare find v(vbare) at=2.99u
meas tran level_filter find v(vctrl) at=2.99u
let target = level_bare - 5e-3
meas tran tbare when v(vbare)=$&target rise=1
let target = level_filter - 5e-3
meas tran tfilter when v(vctrl)=$&target rise=last
let preset_bare_ns = 1e9*(tbare - 10e-9)
let preset_filter_ns = 1e9*(tfilter - 10e-9)
let preset_level_v = level_filter
echo "preset_bare_ns = $&preset_bare_ns"
echo "preset_filter_ns = $&preset_filter_ns"
echo "preset_level_v = $&preset_level_v"
.endc
.end
