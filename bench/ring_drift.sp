ring_drift: band 3 over temperature and supply with the bias settled
* -----------------------------------------------------------------------------
* ring_drift.sp   oscillator drift over temperature and supply
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, control and band 3
* -----------------------------------------------------------------------------
Vdd    vdd    0  1.8
Vc     vcsrc  0  0.85
Rc     vcsrc  vctrl  1k
Cc     vctrl  0  0.7p

* band 15 while the bias settles, then band 3
Vhb    hbs    0  1.8
Rb0    vdd    band0  1k
Rb1    vdd    band1  1k
Rb2    hbs    band2  1k
Rb3    hbs    band3  1k

* release from the reset snapshot at 1 ns
Ven    ens    0  pwl 0 0 1n 0 1.05n 1.8
Vrs    rss    0  pwl 0 1.8 1n 1.8 1.05n 0
Ren    ens    ring_en   200
Rrs    rss    ring_rst  200

* -----------------------------------------------------------------------------
* Bias, ring and the core's tap loads
* -----------------------------------------------------------------------------
Xbias  vdd 0 vctrl vtail vtailp vbias
Xring  vdd 0 vtail vtailp band0 band1 band2 band3 ring_en ring_rst
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring
Xchk   vdd 0 ph0 ph5 ph4 mode_ok modechk
Cok    mode_ok 0 2f
Xrst   vdd 0 ph3 ph8 vco_div vco_out restore
Xdivin vdd 0 vco_div div_front
Xbufin vdd 0 vco_out obuf_front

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

* A truncation tolerance of 2 gives about 46 steps a period, within 0.2 % of
* a run at 100 steps a period.
.option method=trap trtol=2 klu

* -----------------------------------------------------------------------------
* Sweep: -40, 27 and 125 C, each at 1.80, 1.71, 1.89 and again 1.80 V
* -----------------------------------------------------------------------------
* Each temperature is one transient, released at 1.80 V. The bias settles for
* 180 ns at band 15, where a period costs a third of one at band 3, and band 3
* is counted from 200 ns. The supply then steps with 20 ns to settle before
* each count of four periods, and the last count at 1.80 V gives the creep.
* The temperature option is set after every reset, because reset restores the
* deck's own temperature.
* delete all also clears the save list, so v(ph0) is named again before each run.
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit
save v(ph0)
let heat = vector(3)
let heat[0] = -40
let heat[1] = 27
let heat[2] = 125
let rail = vector(4)
let rail[0] = 1.80
let rail[1] = 1.71
let rail[2] = 1.89
let rail[3] = 1.80
let fgrid = vector(9)
let creepmax = 0
let ratemax = 0

let i = 0
while i < 3
  let tnow = heat[i]
  reset
  option temp = $&tnow
  alter vdd dc = 1.8
  alter @ven[pwl] = [ 0 0 1n 0 1.05n 1.8 ]
  alter @vrs[pwl] = [ 0 1.8 1n 1.8 1.05n 0 ]
  alter vhb dc = 1.8
  delete all
  save v(ph0)
  stop when time > 180n
  tran 1p 10u 0 100p
  alter vhb dc = 0
  delete all
  stop when time > 187n
  resume
  let ta = 0
  let tb = 0
  meas tran ta when v(ph0)=0.9 rise=1 td=181n
  meas tran tb when v(ph0)=0.9 rise=2 td=181n
  let tper = 1.5*(tb - ta)

* A lost edge leaves tb at or below ta, so the division fails and the run is
* void rather than repeating the last frequency.
  let j = 0
  while j < 4
    let snow = rail[j]
    let vhalf = snow/2
    alter vdd dc = $&snow
    alter @ven[pwl] = [ 0 0 1n 0 1.05n $&snow ]
    let tcount = time[length(time)-1] + 20e-9
    if j = 0
      let tcount = 201e-9
    end
    let tend = tcount + 5.5*tper
    delete all
    stop when time > $&tend
    resume
    let ta = 0
    let tb = 0
    meas tran ta when v(ph0)=$&vhalf rise=1 td=$&tcount
    meas tran tb when v(ph0)=$&vhalf rise=5 td=$&tcount
    if tb <= ta
      let tb = ta
    end
    let fnow = 4/(tb - ta)/1e6
    let tper = 1.05e-6/fnow
    if j = 0
      let fearly = fnow
      let tearly = (ta + tb)/2
    end
    if j < 3
      let fgrid[3*i + j] = fnow
    end
    if j = 3
      let creep = 100*abs(fnow - fearly)/fearly
      let rate = 1e6*(fnow - fearly)/((ta + tb)/2 - tearly)
      if creep > creepmax
        let creepmax = creep
        let ratemax = rate
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* grid in the order 1.71, 1.80, 1.89 V at each temperature
let fsort = vector(9)
let i = 0
while i < 3
  let fsort[3*i] = fgrid[3*i + 1]
  let fsort[3*i + 1] = fgrid[3*i]
  let fsort[3*i + 2] = fgrid[3*i + 2]
  let i = i + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let fnom = fsort[4]
let span = 0
let j = 0
while j < 3
  let swing = abs(fsort[6 + j] - fsort[j])
  if swing > span
    let span = swing
  end
  let j = j + 1
end
let stepv = 0
let i = 0
while i < 3
  let lower = abs(fsort[3*i + 1] - fsort[3*i])
  let upper = abs(fsort[3*i + 2] - fsort[3*i + 1])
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
let fnow = fsort[0]
echo f_m40c_1v71_mhz = $&fnow
let fnow = fsort[1]
echo f_m40c_1v80_mhz = $&fnow
let fnow = fsort[2]
echo f_m40c_1v89_mhz = $&fnow
let fnow = fsort[3]
echo f_27c_1v71_mhz = $&fnow
let fnow = fsort[4]
echo f_27c_1v80_mhz = $&fnow
let fnow = fsort[5]
echo f_27c_1v89_mhz = $&fnow
let fnow = fsort[6]
echo f_125c_1v71_mhz = $&fnow
let fnow = fsort[7]
echo f_125c_1v80_mhz = $&fnow
let fnow = fsort[8]
echo f_125c_1v89_mhz = $&fnow
echo drift_temp_pct = $&dtemp
echo drift_vdd_pct = $&dvdd
echo drift_max_pct = $&dmax
echo creep_pct = $&creepmax
echo creep_hz_per_s = $&ratemax
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc

.end
