pfdcp: detector, window and pump static phase error
* ---------------------------------------------------------------------------
* pfdcp.sp   detector and pump static phase error bench
* ---------------------------------------------------------------------------

* supply and controls
Vdd    vdd    0 {vdd}
Vmarm  marm   0 0

* reference through 50 ohm into the receiver
Vref   refsrc 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rref   refsrc ref_in 50
Xrx    vdd 0 ref_in ref_clk refrx
Cref   ref_clk 0 10f

* feedback from a kit buffer, as from the divider retiming stage
Vfb    fbsrc  0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Xfbbuf fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2

* detector, window and pump at code 7
Xpfd   vdd 0 ref_clk fb marm up upb dn dnb miss pfd
Xwin   vdd 0 up dn early late lockwin
Xcp    vdd 0 up upb dn dnb vdd vdd vdd 0 vdd miss 0 vctrl cp

* vctrl held through 100 ohm, which damps trapezoidal ringing in the source current
Vvc    vhold  0 0.85
Rvc    vhold  vctrl 100

.options method=trap
.control
let vtop   = @vdd[dc]
let vhalf  = 0.5*vtop
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
let phase_err = vector(3)
let slope  = vector(3)
let cur_up = vector(3)
let cur_dn = vector(3)
let worst  = 0
let trst   = 1
let mism   = 0

* loop variables live in the constant plot, so they survive each new tran
let k = 0
let j = 0
let n = 0
let side = 0
let lo = 0
let hi = 0
let mid = 0
let tfb = 0
let lv = 0
let m = 0
let wmin = 0
let q = vector(2)
let ph = vector(2)
let wide = vector(2)
let mlo = 0
let mhi = 0

* offsets relative to the source edges; the receiver is slower than the fb buffer
let skew   = 60e-12

* static phase error: net charge of the second cycle at two offsets
let k = 0
while k < 3
  let lv = levels[k]
  alter vvc dc = $&lv
  let j = 0
  while j < 2
    let tfb = 5e-9 + skew - 40e-12 + 80e-12*j
    alter @vfb[pulse] = [ 0 $&vtop $&tfb 100p 100p 9.9n 20n ]
    tran 10p 30n 0 30p
    meas tran tr  when v(ref_clk)=$&vhalf rise=2
    meas tran tf  when v(fb)=$&vhalf rise=2
    meas tran qn  integ i(vvc) from=24n to=30n
    meas tran wup trig v(up) val=$&vhalf rise=2 targ v(up) val=$&vhalf fall=2
    meas tran wdn trig v(dn) val=$&vhalf rise=2 targ v(dn) val=$&vhalf fall=2
    let ph[j] = tf - tr
    let q[j]  = qn
    let wmin = wup
    if wdn < wup
      let wmin = wdn
    end
    if wmin < trst
      let trst = wmin
    end
    let j = j + 1
  end
  let slope[k] = (q[1] - q[0])/(ph[1] - ph[0])
  let phase_err[k] = ph[0] - q[0]/slope[k]
  if abs(phase_err[k]) > abs(worst)
    let worst = phase_err[k]
  end
  let k = k + 1
end
print phase_err slope

* pump currents: one side held on by a 4 to 6 ns offset
let k = 0
while k < 3
  let lv = levels[k]
  alter vvc dc = $&lv
  let tfb = 5e-9 + skew + 6e-9
  alter @vfb[pulse] = [ 0 $&vtop $&tfb 100p 100p 9.9n 20n ]
  tran 10p 30n 0 100p
  meas tran iu avg i(vvc) from=28n to=29.5n
  let cur_up[k] = iu
  alter @vfb[pulse] = [ 0 $&vtop 1n 100p 100p 9.9n 20n ]
  tran 10p 5n 0 100p
  meas tran id avg i(vvc) from=3n to=4.8n
  let cur_dn[k] = -id
  let m = 200*abs(cur_up[k] - cur_dn[k])/(cur_up[k] + cur_dn[k])
  if m > mism
    let mism = m
  end
  let k = k + 1
end
print cur_up cur_dn

* lock window: bisect the source offset at which early, then late, is first
* set. The flip-flops start from an arbitrary state, so the second sample
* decides, and the offset is read back at the detector inputs. A side that
* never flips keeps a 1 s bound, which no limit accepts.
alter vvc dc = 0.85
let side = 0
while side < 2
  let lo = -100e-12
  let hi = 500e-12
  let mlo = -1
  let mhi = 1
  let n = 0
  while n < 6
    let mid = 0.5*(lo + hi)
    let tfb = 5e-9 + skew + mid*(1 - 2*side)
    alter @vfb[pulse] = [ 0 $&vtop $&tfb 100p 100p 9.9n 20n ]
    tran 10p 27n 0 100p
    meas tran tr when v(ref_clk)=$&vhalf rise=2
    meas tran tf when v(fb)=$&vhalf rise=2
    if side = 0
      meas tran flag find v(early) at=27n
    else
      meas tran flag find v(late) at=27n
    end
    let m = (tf - tr)*(1 - 2*side)
    if flag > vhalf
      let hi = mid
      let mhi = m
    else
      let lo = mid
      let mlo = m
    end
    let n = n + 1
  end
  let wide[side] = 0.5*(mlo + mhi)
  let side = side + 1
end

* figures
let phase_error_ps = worst*1e12
let t_rst_ps = trst*1e12
let w_early_ps = wide[0]*1e12
let w_late_ps = wide[1]*1e12
let w_ps = w_early_ps
if w_late_ps < w_ps
  let w_ps = w_late_ps
end
let w_max_ps = w_early_ps + w_late_ps - w_ps
let mismatch_pct = mism
let icp_ua = 0.5e6*(cur_up[1] + cur_dn[1])
echo "phase_error_ps = $&phase_error_ps"
echo "t_rst_ps = $&t_rst_ps"
echo "w_ps = $&w_ps"
echo "w_max_ps = $&w_max_ps"
echo "w_early_ps = $&w_early_ps"
echo "w_late_ps = $&w_late_ps"
echo "mismatch_pct = $&mismatch_pct"
echo "icp_ua = $&icp_ua"
.endc
.end
