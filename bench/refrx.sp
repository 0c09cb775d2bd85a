refrx: receiver delay and power behind a 50 ohm source
* -----------------------------------------------------------------------------
* refrx.sp   reference receiver delay and power
* -----------------------------------------------------------------------------

* supplies, the receiver on its own
Vdd    vdd    0 {vdd}
Vrx    vdd_rx 0 {vdd}

* 50 MHz reference with 200 ps edges through 50 ohm
Vref   refsrc 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rref   refsrc ref_in 50
Xrx    vdd_rx 0 ref_in ref_clk refrx

* detector as the load, fed back in phase from a kit buffer
Vfb    fbsrc  0 pulse(0 {vdd} 5.16n 100p 100p 9.9n 20n)
Xfbbuf fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2
Xpfd   vdd 0 ref_clk fb vdd 0 up upb dn dnb miss cut pfd

.options method=trap
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
tran 2p 66n 0 5p

* third edges, clear of the start
let vhalf = 0.5*v(vdd)[0]
meas tran trise trig v(ref_in) val=$&vhalf rise=3 targ v(ref_clk) val=$&vhalf rise=3
meas tran tfall trig v(ref_in) val=$&vhalf fall=3 targ v(ref_clk) val=$&vhalf fall=3

* two whole reference periods
meas tran irx avg i(vrx) from=25n to=65n

let delay_rise = trise*1e12
let delay_fall = tfall*1e12
let power      = -irx*v(vdd)[0]*1e6
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "power_uw = $&power"
.endc

.end
