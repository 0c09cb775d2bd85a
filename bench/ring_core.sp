ring_core: extracted ring core, fastest band at the top of the control window
* -----------------------------------------------------------------------------
* ring_core.sp   drawn ring core, highest frequency
* -----------------------------------------------------------------------------

* xschem writes the leaves as top-level decks, so each one is wrapped here
.subckt vbias vdd vss vctrl vtail vtailp
.include "$ROOT/build/netlist/vbias.spice"
.ends vbias
.subckt modechk vdd vss tclk ta tb mode_ok
.include "$ROOT/build/netlist/modechk.spice"
.ends modechk
.subckt restore vdd vss ph_a ph_b vco_div vco_out
.include "$ROOT/build/netlist/restore.spice"
.ends restore

* -----------------------------------------------------------------------------
* Supplies, control and band 0
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdl    vdl    0  {vdd}
Vc     vcsrc  0  1.25
Rc     vcsrc  vctrl  1k
Cc     vctrl  0  0.7p

Rb0    0  band0  1k
Rb1    0  band1  1k
Rb2    0  band2  1k
Rb3    0  band3  1k

* release from the reset snapshot at 1 ns
Ven    ens    0  pwl 0 0 1n 0 1.05n {vdd}
Vrs    rss    0  pwl 0 {vdd} 1n {vdd} 1.05n 0
Ren    ens    ring_en   200
Rrs    rss    ring_rst  200

* -----------------------------------------------------------------------------
* Bias, ring and the tap loads of the core
* -----------------------------------------------------------------------------
Xbias  vdd 0 vctrl vtail vtailp vbias
Xring  vdd 0 vtail vtailp band0 band1 band2 band3 ring_en ring_rst
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring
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

.option method=trap trtol=2 klu

* -----------------------------------------------------------------------------
* Count: four periods of ph0 from 200 ns after release
* -----------------------------------------------------------------------------
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit
save v(ph0) v(vdd)
tran 1p 212n 0 100p
let vhalf = v(vdd)[0]/2
meas tran ta when v(ph0)=$&vhalf rise=1 td=201n
meas tran tb when v(ph0)=$&vhalf rise=5 td=201n
let fhigh = 4/(tb - ta)/1e6
echo f_high_mhz = $&fhigh
* CPU time of this run: the kernel's account of this ngspice process,
* which tools/bench_cpu.py reads from the log for CI's bench tally
set cpu_pid = $$
shell cat /proc/$cpu_pid/stat
.endc

.end
