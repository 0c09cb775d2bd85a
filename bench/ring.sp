ring: tuning curves of every band with the bias settled
* -----------------------------------------------------------------------------
* ring.sp   oscillator tuning curves over every band
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, control and codes
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdl    vdl    0  {vdd}
Vc     vcsrc  0  0.45
Rc     vcsrc  vctrl  1k
Cc     vctrl  0  0.7p

Vb0    bs0    0  {vdd}
Vb1    bs1    0  {vdd}
Vb2    bs2    0  {vdd}
Vb3    bs3    0  {vdd}
Rb0    bs0    band0  1k
Rb1    bs1    band1  1k
Rb2    bs2    band2  1k
Rb3    bs3    band3  1k

* release from the reset snapshot at 1 ns
Ven    ens    0  pwl 0 0 1n 0 1.05n {vdd}
Vrs    rss    0  pwl 0 {vdd} 1n {vdd} 1.05n 0
Ren    ens    ring_en   200
Rrs    rss    ring_rst  200

* -----------------------------------------------------------------------------
* Bias, ring and the core's tap loads
* -----------------------------------------------------------------------------
Xbias  vdd 0 vctrl vtail vtailp vbias
Xring  vdd 0 vtail vtailp band0 band1 band2 band3 ring_en ring_rst
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring
* The loads run from their own supply, so power_mw is that of ring and bias.
Xchk   vdl 0 ph0 ph5 ph4 mode_ok modechk
Cok    mode_ok 0 2f
Xrst   vdl 0 ph3 ph8 vco_div vco_out restore
Xdivin vdl 0 vco_div div_front
Xbufin vdl 0 vco_out obuf_front

* Divider front: the first flop of the prescaler, copied from div with its
* data input held low so that it precharges and evaluates every cycle. The
* clock pins of the second and retime flops are lumped into 12 fF.
.subckt div_front vdd vss vco_div
XMP11 p1a vss vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP12 x1 vco_div p1a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN13 x1 vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP14 y1 vco_div vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN15 y1 x1 n1a vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN16 n1a vco_div vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP17 q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN18 q1 vco_div n1b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN19 n1b y1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CWCK  vco_div vss 4f
CCK   vco_div vss 12f
.ends div_front

* Buffer front: the first ramp stage of obuf at code 16 with trim5 low, and
* the inverter it drives.
.subckt obuf_front vdd vss vco_out
XMPA1 pA1 vco_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRA1 pA1 na vss sky130_fd_pr__res_high_po_0p35 l=1.4 mult=1 m=1
XMPA2 pA2 vco_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPAE pA3 vss pA2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRA2 pA3 na vss sky130_fd_pr__res_high_po_0p35 l=3.6 mult=1 m=1
XMNA na vco_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCA4 na cA4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=16 m=16
XMSA4 cA4 vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.72 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 x1 na vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 x1 na vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CWNA  na vss 1f
CX1   x1 vss 3f
.ends obuf_front

* A truncation tolerance of 2 gives about 46 steps a period at every band,
* within 0.2 % of a run at 100 steps a period.
.option method=trap trtol=2 klu

* -----------------------------------------------------------------------------
* Sweep: one release, then 16 bands at three control voltages
* -----------------------------------------------------------------------------
* The ring runs in one transient. It settles for 200 ns at band 15 and 0.45 V,
* then each sweep steps from band 15 to band 0 at one control voltage, so vctrl
* moves only at the start of a sweep, at the slowest band. A band change
* settles for one period and a vctrl change for 20 ns, then two periods of
* ph0 are counted from its next crossing. The first sweep starts at the settled
* point, so it settles for one period only. Band 3 at 0.85 V is counted over 16
* periods, and again at the end for the creep. Stage 0's bit 0 and bit 3 plates
* are read in every counted window, each off in half of the bands, where it
* must stay inside the rails. A plate that opens while its phase falls dips
* below vss for under one period after the band change, before the count. The
* mode check on ph0, ph5 and ph4 must read the primary mode in every window
* after the bands and vctrl have stepped with the ring running.
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit
save v(ph0) v(vdd) vdd#branch v(xring.x0.cb0) v(xring.x0.cb3) v(mode_ok)
let flo  = vector(16)
let fmid = vector(16)
let fhi  = vector(16)
let pmid = vector(16)
let tmid = vector(16)
let tband = vector(16)
let window = vector(3)
let window[0] = 0.45
let window[1] = 0.85
let window[2] = 1.25

stop when time > 201n
tran 1p 10u 0 100p
let vsup = v(vdd)[0]
let vhalf = vsup/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vhalf rise=1 td=180n
meas tran tb when v(ph0)=$&vhalf rise=2 td=180n
let tper = tb - ta

* Each count runs first for two periods at the last period measured, which is
* never shorter than the new one, and then to two periods of the new one. A
* count starts at the first crossing of ph0 either way and ends at the same
* crossing two periods on. A lost edge leaves tb at or below ta, so the
* division fails and the run is void rather than stale.
let platemin = 100
let platemax = -100
let okmin = 100
let point = 0
while point < 49
  let sweep = floor(point/16)
  let k = 15 - (point - 16*sweep)
  let settle = tper
  if point = 48
    let sweep = 1
    let k = 3
  end
  if point > 15
    let tper = tband[k]
  end
  if point = 48
    let tper = 1e-6/fmid[3]
  end
  let vnow = window[sweep]
  if point - 16*floor(point/16) = 0
    alter vc dc = $&vnow
    if point > 0
      let settle = 20e-9
    end
  end
  let bit0 = vsup*(k - 2*floor(k/2))
  let bit1 = vsup*(floor(k/2) - 2*floor(k/4))
  let bit2 = vsup*(floor(k/4) - 2*floor(k/8))
  let bit3 = vsup*floor(k/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  let tcount = time[length(time)-1] + settle
  let tend = tcount + 2.2*tper
  delete all
  stop when time > $&tend
  resume
  let ta = 0
  let tb = 0
  meas tran ta when v(ph0)=$&vhalf cross=1 td=$&tcount
  meas tran tb when v(ph0)=$&vhalf cross=3 td=$&tcount
  let periods = 2
  if k = 3
    if sweep = 1
      let periods = 16
    end
  end
  let tend = ta + (periods + 0.2)*(tb - ta)
  delete all
  stop when time > $&tend
  resume
  let ta = 0
  let tb = 0
  meas tran ta when v(ph0)=$&vhalf cross=1 td=$&tcount
  if periods = 16
    meas tran tb when v(ph0)=$&vhalf cross=33 td=$&tcount
  else
    meas tran tb when v(ph0)=$&vhalf cross=5 td=$&tcount
  end
  if tb <= ta
    let tb = ta
  end
  let fnow = periods/(tb - ta)
  let low0 = -100
  let low3 = -100
  let high0 = 100
  let high3 = 100
  meas tran low0 min v(xring.x0.cb0) from=$&tcount to=$&tb
  meas tran low3 min v(xring.x0.cb3) from=$&tcount to=$&tb
  meas tran high0 max v(xring.x0.cb0) from=$&tcount to=$&tb
  meas tran high3 max v(xring.x0.cb3) from=$&tcount to=$&tb
  let platemin = min(platemin, min(low0, low3))
  let oklow = -100
  let tok = ta + 0.5*(tb - ta)/periods
  meas tran oklow min v(mode_ok) from=$&tok to=$&tb
  let okmin = min(okmin, oklow)
  let platemax = max(platemax, max(high0, high3))
  let tper = 1/fnow
  let tband[k] = tper
  if point = 48
    let flate = fnow/1e6
    let tlate = (ta + tb)/2
  else
    if sweep = 0
      let flo[k] = fnow/1e6
    end
    if sweep = 1
      meas tran iring avg i(vdd) from=$&ta to=$&tb
      let fmid[k] = fnow/1e6
      let pmid[k] = -iring*vsup*1e3
      let tmid[k] = (ta + tb)/2
    end
    if sweep = 2
      let fhi[k] = fnow/1e6
    end
  end
  let point = point + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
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
  let kof = kv/mid
  echo f_lo_b{$&k}_mhz = $&lo
  echo f_mid_b{$&k}_mhz = $&mid
  echo f_hi_b{$&k}_mhz = $&hi
  echo kvco_b{$&k}_mhz_per_v = $&kv
  echo kvco_over_f_b{$&k} = $&kof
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
let fearly = fmid[3]
let creep = 100*(flate - fearly)/fearly
let creeprate = 1e6*(flate - fearly)/(tlate - tmid[3])

echo f_low_mhz = $&flow
echo f_high_mhz = $&fhigh
echo overlap_min_pct = $&overlap
echo reach_min_pct = $&reach
echo step_max_pct = $&stepmax
echo power_band = $&best
echo power_mw = $&power
echo f_b3_late_mhz = $&flate
echo creep_pct = $&creep
echo creep_hz_per_s = $&creeprate
let modeok = 0
if okmin > vhalf
  let modeok = 1
end
echo mode_ok_min_v = $&okmin
echo mode_steps_ok = $&modeok
echo plate_min_v = $&platemin
echo plate_max_v = $&platemax
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc

.end
