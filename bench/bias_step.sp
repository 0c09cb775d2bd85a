bias_step: lag from vctrl to the ring's frequency after a small step
* -----------------------------------------------------------------------------
* bias_step.sp   vbias pole from a vctrl step at band 3
* -----------------------------------------------------------------------------

.param vc=0.85 dv=0.01 tstep=202n

* -----------------------------------------------------------------------------
* Supplies, control and band 3
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}

* vctrl node like the filter's C2, stepped through 1 kohm with a 20 ps edge
Vc     vcsrc  0  pwl 0 {vc} {tstep} {vc} {tstep+20p} {vc+dv}
Rc     vcsrc  vctrl  1k
Cc     vctrl  0  0.7p

Rb0    vdd    band0  1k
Rb1    vdd    band1  1k
Rb2    0      band2  1k
Rb3    0      band3  1k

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
* Step response
* -----------------------------------------------------------------------------
* The step comes 201 ns after release, and the edges of ph0 from 35 ns before
* the step to 45 ns after it are counted as its phase. Straight lines
* are fitted to the phase before the step and from 20 ns after it, both less
* the creep of the band plates, taken as a frequency ramp measured before the
* step. The phase the ring loses against an instant step, over the frequency
* step, is its delay Tf. The delay of vctrl itself is taken off, and the rest
* is read as one pole.
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit
save v(ph0) v(vdd) v(vctrl)
let tstep = 202e-9
let tfrom = 167e-9
let tstop = 247e-9
let fc = 2e6

tran 1p $&tstop 0 100p
let vsup = v(vdd)[0]
let vhalf = vsup/2

* edges from 35 ns before the step
let edge = vector(400)
let count = 0
let going = 1
while going > 0
  let rank = count + 1
  let tk = 0
  meas tran tk when v(ph0)=$&vhalf rise=$&rank td=$&tfrom
  if count > 0
    if tk <= edge[count-1]
      let going = 0
    end
  end
  if going > 0
    let edge[count] = tk
    let count = count + 1
  end
  if count > 398
    let going = 0
  end
end

* creep from the two halves of the pre-step window
let tmid = tfrom + (tstep - tfrom)/2
let na = 0
let nb = 0
let n = 0
while n < count
  if edge[n] < tmid
    let na = n
  end
  if edge[n] < tstep
    let nb = n
  end
  let n = n + 1
end
let fa = na/(edge[na] - edge[0])
let fb = (nb - na - 1)/(edge[nb] - edge[na+1])
let ca = (edge[na] + edge[0])/2
let cb = (edge[nb] + edge[na+1])/2
let creep = (fb - fa)/(cb - ca)

* phase lines before and after the step, less the creep
let s0 = 0
let sx0 = 0
let sy0 = 0
let sxx0 = 0
let sxy0 = 0
let s1 = 0
let sx1 = 0
let sy1 = 0
let sxx1 = 0
let sxy1 = 0
let n = 0
while n < count
  let x = edge[n] - tstep
  let y = n - creep*x*x/2
  if edge[n] < tstep
    let s0 = s0 + 1
    let sx0 = sx0 + x
    let sy0 = sy0 + y
    let sxx0 = sxx0 + x*x
    let sxy0 = sxy0 + x*y
  end
  if edge[n] > tstep + 20e-9
    let s1 = s1 + 1
    let sx1 = sx1 + x
    let sy1 = sy1 + y
    let sxx1 = sxx1 + x*x
    let sxy1 = sxy1 + x*y
  end
  let n = n + 1
end
let f0 = (s0*sxy0 - sx0*sy0)/(s0*sxx0 - sx0*sx0)
let k0 = (sy0 - f0*sx0)/s0
let f1 = (s1*sxy1 - sx1*sy1)/(s1*sxx1 - sx1*sx1)
let k1 = (sy1 - f1*sx1)/s1
let tf = (k0 - k1)/(f1 - f0)

* delay of the vctrl node
meas tran vbefore find v(vctrl) at=$&tstep
meas tran vafter find v(vctrl) at=$&tstop
meas tran varea integ v(vctrl) from=$&tstep to=$&tstop
let tv = (vafter*(tstop - tstep) - varea)/(vafter - vbefore)

let delay = tf - tv
let pole = 1/(2*pi*delay)/1e6
let lag = 180/pi*atan(2*pi*fc*delay)
let fmhz = f0/1e6
let kvco = (f1 - f0)/(vafter - vbefore)/1e6
let delayns = delay*1e9
echo f_mhz = $&fmhz
echo step_kvco_mhz_per_v = $&kvco
echo creep_hz_per_s = $&creep
echo edges = $&count
echo delay_ns = $&delayns
echo pole_mhz = $&pole
echo lag_deg = $&lag
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc

.end
