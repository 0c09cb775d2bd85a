missref: pump held off after a missing reference edge
* ---------------------------------------------------------------------------
* missref.sp   missing reference edge bench
* ---------------------------------------------------------------------------

.param code=8

* supply and controls
Vdd    vdd    0 {vdd}
Varm   marm   0 {vdd}
Ven    pen    0 {vdd}
Vpre   vcpre  0 0

* pump code bits, the table's highest code
Vc0    icp0   0 {vdd*(code-2*floor(code/2))}
Vc1    icp1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2    icp2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3    icp3   0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4    icp4   0 {vdd*floor(code/16)}

* reference through 50 ohm, the fifth edge (85 ns) withheld
Vref   refsrc 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0 45.2n {vdd} 55n {vdd} 55.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0 105n 0 105.2n {vdd} 115n {vdd} 115.2n 0 125n 0 125.2n {vdd} 135n {vdd} 135.2n 0 145n 0 145.2n {vdd} 155n {vdd} 155.2n 0)
Rref   refsrc ref_in 50
Xrx    vdd 0 ref_in ref_clk refrx

* feedback in phase with the reference, from a kit buffer
Vfb    fbsrc  0 pulse(0 {vdd} 5.06n 100p 100p 9.9n 20n)
Xfbbuf fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2

* detector, window, pump, filter and ring bias
Xpfd   vdd 0 ref_clk fb marm up upb dn dnb miss pfd
Xwin   vdd 0 up dn early late lockwin
Xcp    vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 pen miss vcpre vctrl cp
Xlpf   vdd 0 vctrl lpf
Xbias  vdd 0 vctrl vtail vtailp vbias

* Filter at mid-window and detector cleared. Without the state nodes the
* operating point failed at ss_hot and settled with vctrl near 0.1 V.
.ic v(vctrl)=0.85 v(xlpf.zero)=0.85 v(xpfd.qub)={vdd} v(xpfd.qdb)={vdd} v(xwin.ua1)=0 v(xwin.da1)=0
.options method=trap
.control
tran 20p 125n 0 200p
let vtop = @vdd[dc]
let vhalf = 0.5*vtop
meas tran vbefore avg v(vctrl) from=65n to=85n
meas tran vafter  avg v(vctrl) from=85n to=105n
meas tran vlow    min v(vctrl) from=85n to=105n
meas tran dn_width trig v(dn) val=$&vhalf rise=5 targ v(dn) val=$&vhalf fall=5
meas tran mpeak   max v(miss)  from=85n to=95n
meas tran mlate   max v(miss)  from=105.5n to=125n
let missref_vctrl_drop_mv = 1000*(vbefore - vafter)
let missref_vctrl_dip_mv  = 1000*(vbefore - vlow)
let missref_miss = 0
if mpeak > vhalf
  let missref_miss = 1
end
let missref_miss_cleared = 0
if mlate < vhalf
  let missref_miss_cleared = 1
end
echo "missref_vctrl_drop_mv = $&missref_vctrl_drop_mv"
echo "missref_vctrl_dip_mv = $&missref_vctrl_dip_mv"
let missref_dn_ns = dn_width*1e9
echo "missref_dn_ns = $&missref_dn_ns"
echo "missref_miss = $&missref_miss"
echo "missref_miss_cleared = $&missref_miss_cleared"
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc
.end
