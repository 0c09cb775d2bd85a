* ring_drift.sp   oscillator drift over temperature and supply
* -----------------------------------------------------------------------------

.param vc=0.85

* ------------------------------------------------------------------------------
* Supplies, control and band 3
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdl    vdl    0  {vdd}
Vc     vcsrc  0  {vc}
Rc     vcsrc  vctrl  1k
Cc     vctrl  0  2p

Rb0    vdd    band0  1k
Rb1    vdd    band1  1k
Rb2    0      band2  1k
Rb3    0      band3  1k

* release from the reset snapshot at 0.2 ns
Ven    ens    0  pwl 0 0 0.2n 0 0.25n {vdd}
Vrs    rss    0  pwl 0 {vdd} 0.2n {vdd} 0.25n 0
Ren    ens    ring_en   200
Rrs    rss    ring_rst  200

* ------------------------------------------------------------------------------
* Bias, ring and one inverter on every tap
* ------------------------------------------------------------------------------
Xbias  vdd 0 vctrl vtail vtailp vbias
Xring  vdd 0 vtail vtailp band0 band1 band2 band3 ring_en ring_rst
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring

XL0    ph0 0 0 vdl vdl y0 sky130_fd_sc_hd__inv_1
XL1    ph1 0 0 vdl vdl y1 sky130_fd_sc_hd__inv_1
XL2    ph2 0 0 vdl vdl y2 sky130_fd_sc_hd__inv_1
XL3    ph3 0 0 vdl vdl y3 sky130_fd_sc_hd__inv_1
XL4    ph4 0 0 vdl vdl y4 sky130_fd_sc_hd__inv_1
XL5    ph5 0 0 vdl vdl y5 sky130_fd_sc_hd__inv_1
XL6    ph6 0 0 vdl vdl y6 sky130_fd_sc_hd__inv_1
XL7    ph7 0 0 vdl vdl y7 sky130_fd_sc_hd__inv_1
XL8    ph8 0 0 vdl vdl y8 sky130_fd_sc_hd__inv_1
CY0    y0  0  2f
CY1    y1  0  2f
CY2    y2  0  2f
CY3    y3  0  2f
CY4    y4  0  2f
CY5    y5  0  2f
CY6    y6  0  2f
CY7    y7  0  2f
CY8    y8  0  2f

.option method=trap

* ------------------------------------------------------------------------------
* Sweep: -40, 27 and 125 C at 1.71, 1.80 and 1.89 V
* ------------------------------------------------------------------------------
.control
set noaskquit
let heat  = vector(3)
let heat[0] = -40
let heat[1] = 27
let heat[2] = 125
let rail  = vector(3)
let rail[0] = 1.71
let rail[1] = 1.80
let rail[2] = 1.89
let fgrid = vector(9)

* The temperature option is set after every reset, because reset restores the
* deck's own temperature. A lost edge leaves equal edge times, so the division
* fails and the run is void rather than repeating the last frequency.
let i = 0
while i < 3
  let tnow = heat[i]
  let j = 0
  while j < 3
    let snow = rail[j]
    alterparam vdd = $&snow
    reset
    option temp = $&tnow
    tran 20p 24n 0 20p
    let vhalf = snow/2
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(ph0)=$&vhalf rise=4
    meas tran tlast  when v(ph0)=$&vhalf rise=10
    if tlast <= tfirst
      let tlast = tfirst
    end
    let fgrid[3*i + j] = 6/(tlast - tfirst)/1e6
    let j = j + 1
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let fnom = fgrid[4]
let span = 0
let j = 0
while j < 3
  let swing = abs(fgrid[6 + j] - fgrid[j])
  if swing > span
    let span = swing
  end
  let j = j + 1
end
let stepv = 0
let i = 0
while i < 3
  let lower = abs(fgrid[3*i + 1] - fgrid[3*i])
  let upper = abs(fgrid[3*i + 2] - fgrid[3*i + 1])
  if lower > stepv
    let stepv = lower
  end
  if upper > stepv
    let stepv = upper
  end
  let i = i + 1
end
let dtemp = 100*span/fnom
let dvdd  = 100*stepv/fnom
let dmax  = dtemp + dvdd
echo f_mhz = $&fnom
let fnow = fgrid[0]
echo f_m40c_1v71_mhz = $&fnow
let fnow = fgrid[1]
echo f_m40c_1v80_mhz = $&fnow
let fnow = fgrid[2]
echo f_m40c_1v89_mhz = $&fnow
let fnow = fgrid[3]
echo f_27c_1v71_mhz = $&fnow
let fnow = fgrid[4]
echo f_27c_1v80_mhz = $&fnow
let fnow = fgrid[5]
echo f_27c_1v89_mhz = $&fnow
let fnow = fgrid[6]
echo f_125c_1v71_mhz = $&fnow
let fnow = fgrid[7]
echo f_125c_1v80_mhz = $&fnow
let fnow = fgrid[8]
echo f_125c_1v89_mhz = $&fnow
echo drift_temp_pct = $&dtemp
echo drift_vdd_pct = $&dvdd
echo drift_max_pct = $&dmax
.endc

.end
