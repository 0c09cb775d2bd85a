* ring.sp   oscillator tuning curves over every band
* -----------------------------------------------------------------------------

.param vc=0.85 b0=0 b1=0 b2=0 b3=0

* ------------------------------------------------------------------------------
* Supplies, control and codes
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdl    vdl    0  {vdd}
Vc     vcsrc  0  {vc}
Rc     vcsrc  vctrl  1k
Cc     vctrl  0  2p

Vb0    bs0    0  {vdd*b0}
Vb1    bs1    0  {vdd*b1}
Vb2    bs2    0  {vdd*b2}
Vb3    bs3    0  {vdd*b3}
Rb0    bs0    band0  1k
Rb1    bs1    band1  1k
Rb2    bs2    band2  1k
Rb3    bs3    band3  1k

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
* Sweep: 16 bands at three control voltages
* ------------------------------------------------------------------------------
.control
set noaskquit
let flo  = vector(16)
let fmid = vector(16)
let fhi  = vector(16)
let pmid = vector(16)
let window = vector(3)
let window[0] = 0.45
let window[1] = 0.85
let window[2] = 1.25

* Each band's run length follows the previous band's slowest frequency, so the
* count keeps a fixed number of cycles at every corner. A lost edge leaves equal
* edge times, so the division fails and the run is void rather than stale.
let fguess = 500e6
let k = 0
while k < 16
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  let j = 0
  while j < 3
    let vnow = window[j]
    alterparam vc = $&vnow
    reset
    let tstop = 13/fguess
    let tmax  = 1/(60*fguess)
    tran $&tmax $&tstop 0 $&tmax
    let vhalf = v(vdd)[0]/2
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(ph0)=$&vhalf rise=4
    meas tran tlast  when v(ph0)=$&vhalf rise=10
    if tlast <= tfirst
      let tlast = tfirst
    end
    meas tran iring  avg i(vdd) from=$&tfirst to=$&tlast
    let fnow = 6/(tlast - tfirst)
    if j = 0
      let flo[k] = fnow/1e6
      let fguess = 0.7*fnow
    end
    if j = 1
      let fmid[k] = fnow/1e6
      let pmid[k] = -iring*v(vdd)[0]*1e3
    end
    if j = 2
      let fhi[k] = fnow/1e6
    end
    let j = j + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let reach = 100
let overlap = 1000
let stepmax = 0
let best = 0
let k = 0
while k < 16
  let lo = flo[k]
  let mid = fmid[k]
  let hi = fhi[k]
  let kv = (hi - lo)/0.8
  echo f_lo_b{$&k}_mhz = $&lo
  echo f_mid_b{$&k}_mhz = $&mid
  echo f_hi_b{$&k}_mhz = $&hi
  echo kvco_b{$&k}_mhz_per_v = $&kv
  let up = 100*(hi - mid)/mid
  let down = 100*(mid - lo)/mid
  if up < reach
    let reach = up
  end
  if down < reach
    let reach = down
  end
  if abs(mid - 800) < abs(fmid[best] - 800)
    let best = k
  end
  if k > 0
    let span = min(fhi[k-1] - flo[k-1], hi - lo)
    let share = 100*(hi - flo[k-1])/span
    if share < overlap
      let overlap = share
    end
    let step = 100*(fmid[k-1] - mid)/mid
    if step > stepmax
      let stepmax = step
    end
  end
  let k = k + 1
end
let flow = flo[15]
let fhigh = fhi[0]
let power = pmid[best]
echo f_low_mhz = $&flow
echo f_high_mhz = $&fhigh
echo overlap_min_pct = $&overlap
echo reach_min_pct = $&reach
echo step_max_pct = $&stepmax
echo power_band = $&best
echo power_mw = $&power
.endc

.end
