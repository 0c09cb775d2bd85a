lpf: loop filter impedance with the pump and ring bias on vctrl
* ---------------------------------------------------------------------------
* lpf.sp   loop filter zero, pole and capacitance
* ---------------------------------------------------------------------------

.param code=7

* supply and idle pump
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

* filter with its loads, held at mid-window through 1 Gohm
Xcp    vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 pen cut vcpre vctrl cp
Xlpf   vdd 0 vctrl lpf
Xbias  vdd 0 vctrl vtail vtailp vbias
Vhold  vhold  0 0.85
Rhold  vhold  vctrl 1e9
Iac    0 vctrl dc 0 ac 1

.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
ac dec 50 10k 300meg

* capacitance from the integrator region, where the zero and pole are far
meas ac zlow  find vm(vctrl) at=20k
let c_total = 1/(2*pi*20e3*zlow)

* zero and pole from the phase, -90 degrees plus the filter's lead
let lead = 180/pi*ph(v(vctrl)) + 90
meas ac lead_max max lead
meas ac lead_2m find lead at=2meg
meas ac f_half when lead=45 rise=1

let filter_c_total_pf = c_total*1e12
let filter_lead_2mhz_deg = lead_2m
let filter_lead_max_deg = lead_max
let filter_zero_khz = f_half/1e3
echo "filter_c_total_pf = $&filter_c_total_pf"
echo "filter_zero_khz = $&filter_zero_khz"
echo "filter_lead_2mhz_deg = $&filter_lead_2mhz_deg"
echo "filter_lead_max_deg = $&filter_lead_max_deg"

* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
