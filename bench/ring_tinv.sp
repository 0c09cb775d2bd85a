ring_tinv: stage delay from a plain ring against the multi-path ring
* -----------------------------------------------------------------------------
* ring_tinv.sp   plain-ring stage delay and effective look-back
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies, control and band 3
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vc     vcsrc  0  0.85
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
* The ring and a plain copy, each on its own bias, taps bare
* -----------------------------------------------------------------------------
Xbias  vdd 0 vctrl vtail vtailp vbias
Xring  vdd 0 vtail vtailp band0 band1 band2 band3 ring_en ring_rst
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring
Xpbias vdd 0 vctrl ptail ptailp vbias
Xplain vdd 0 ptail ptailp band0 band1 band2 band3 ring_en ring_rst
+      pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 ring_plain

* The plain ring is the ring with all four core gates of stage i on tap i-1,
* so every tap still carries one stage's gates and the band bank.
.subckt ring_plain vdd vss vtail vtailp band0 band1 band2 band3 ring_en ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
XMENP ring_enb ring_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMENN ring_enb ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRSP ring_rstb ring_rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRSN ring_rstb ring_rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMHP0 ps0 vtailp pt0 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP0 pt0 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_0 ph0 ph8 ps0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_0 ph0 ph8 ps0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_0 ph0 ph8 ns0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_0 ph0 ph8 ns0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN0 nt0 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN0 ns0 vtail nt0 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR0 ph0 ring_rstb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC0_0 ph0 cb0_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB0_0 cb0_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC0_1 ph0 cb0_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB0_1 cb0_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC0_2 ph0 cb0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB0_2 cb0_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC0_3 ph0 cb0_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB0_3 cb0_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW0 ph0 vss 5f
XMHP1 ps1 vtailp pt1 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP1 pt1 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_1 ph1 ph0 ps1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_1 ph1 ph0 ps1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_1 ph1 ph0 ns1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_1 ph1 ph0 ns1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN1 nt1 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN1 ns1 vtail nt1 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR1 ph1 ring_rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1_0 ph1 cb1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB1_0 cb1_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1_1 ph1 cb1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB1_1 cb1_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1_2 ph1 cb1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB1_2 cb1_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1_3 ph1 cb1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB1_3 cb1_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW1 ph1 vss 5f
XMHP2 ps2 vtailp pt2 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP2 pt2 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_2 ph2 ph1 ps2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_2 ph2 ph1 ps2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_2 ph2 ph1 ns2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_2 ph2 ph1 ns2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN2 nt2 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN2 ns2 vtail nt2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR2 ph2 ring_rstb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC2_0 ph2 cb2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB2_0 cb2_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC2_1 ph2 cb2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB2_1 cb2_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC2_2 ph2 cb2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB2_2 cb2_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC2_3 ph2 cb2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB2_3 cb2_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW2 ph2 vss 5f
XMHP3 ps3 vtailp pt3 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP3 pt3 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_3 ph3 ph2 ps3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_3 ph3 ph2 ps3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_3 ph3 ph2 ns3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_3 ph3 ph2 ns3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN3 nt3 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN3 ns3 vtail nt3 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR3 ph3 ring_rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3_0 ph3 cb3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB3_0 cb3_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3_1 ph3 cb3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB3_1 cb3_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3_2 ph3 cb3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB3_2 cb3_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3_3 ph3 cb3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB3_3 cb3_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW3 ph3 vss 5f
XMHP4 ps4 vtailp pt4 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP4 pt4 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_4 ph4 ph3 ps4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_4 ph4 ph3 ps4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_4 ph4 ph3 ns4 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_4 ph4 ph3 ns4 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN4 nt4 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN4 ns4 vtail nt4 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR4 ph4 ring_rstb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC4_0 ph4 cb4_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB4_0 cb4_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC4_1 ph4 cb4_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB4_1 cb4_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC4_2 ph4 cb4_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB4_2 cb4_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC4_3 ph4 cb4_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB4_3 cb4_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW4 ph4 vss 5f
XMHP5 ps5 vtailp pt5 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP5 pt5 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_5 ph5 ph4 ps5 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_5 ph5 ph4 ps5 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_5 ph5 ph4 ns5 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_5 ph5 ph4 ns5 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN5 nt5 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN5 ns5 vtail nt5 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR5 ph5 ring_rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC5_0 ph5 cb5_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB5_0 cb5_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC5_1 ph5 cb5_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB5_1 cb5_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC5_2 ph5 cb5_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB5_2 cb5_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC5_3 ph5 cb5_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB5_3 cb5_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW5 ph5 vss 5f
XMHP6 ps6 vtailp pt6 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP6 pt6 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_6 ph6 ph5 ps6 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_6 ph6 ph5 ps6 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_6 ph6 ph5 ns6 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_6 ph6 ph5 ns6 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN6 nt6 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN6 ns6 vtail nt6 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR6 ph6 ring_rstb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC6_0 ph6 cb6_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB6_0 cb6_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC6_1 ph6 cb6_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB6_1 cb6_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC6_2 ph6 cb6_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB6_2 cb6_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC6_3 ph6 cb6_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB6_3 cb6_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW6 ph6 vss 5f
XMHP7 ps7 vtailp pt7 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP7 pt7 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_7 ph7 ph6 ps7 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_7 ph7 ph6 ps7 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_7 ph7 ph6 ns7 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_7 ph7 ph6 ns7 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN7 nt7 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN7 ns7 vtail nt7 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR7 ph7 ring_rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC7_0 ph7 cb7_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB7_0 cb7_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC7_1 ph7 cb7_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB7_1 cb7_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC7_2 ph7 cb7_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB7_2 cb7_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC7_3 ph7 cb7_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB7_3 cb7_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW7 ph7 vss 5f
XMHP8 ps8 vtailp pt8 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP8 pt8 ring_enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3_8 ph8 ph7 ps8 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1_8 ph8 ph7 ps8 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3_8 ph8 ph7 ns8 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1_8 ph8 ph7 ns8 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN8 nt8 ring_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFN8 ns8 vtail nt8 vss sky130_fd_pr__nfet_01v8 l=0.3 w=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR8 ph8 ring_rstb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC8_0 ph8 cb8_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMB8_0 cb8_0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC8_1 ph8 cb8_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
XMB8_1 cb8_1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC8_2 ph8 cb8_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
XMB8_2 cb8_2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC8_3 ph8 cb8_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
XMB8_3 cb8_3 band3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CW8 ph8 vss 5f
.ends ring_plain

* A truncation tolerance of 2 gives about 46 steps a period, within 0.2 % of
* a run at 100 steps a period.
.option method=trap trtol=2

* -----------------------------------------------------------------------------
* Count after 200 ns
* -----------------------------------------------------------------------------
* T_osc = 2 N T_inv / J with N = 9, so the plain ring (J = 1) gives T_inv and
* the ratio of the two frequencies is J_eff. The weighted J of the stage is 2.1.
.control
* one thread: ngspice otherwise runs the kit models' loop on a second OpenMP
* thread that spins, adding about a third to the CPU time with no change to the result
set num_threads=1
set noaskquit
save v(ph0) v(pp0) v(vdd)
stop when time > 200n
tran 1p 10u 0 100p
let vhalf = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vhalf rise=1 td=180n
meas tran tb when v(ph0)=$&vhalf rise=2 td=180n
let tper = tb - ta
let tend = 201e-9 + 20*tper
delete all
stop when time > $&tend
resume

* A lost edge leaves tb at or below ta, so the division fails and the run is
* void.
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vhalf rise=1 td=201n
meas tran tb when v(ph0)=$&vhalf rise=9 td=201n
if tb <= ta
  let tb = ta
end
let fmulti = 8/(tb - ta)
let ta = 0
let tb = 0
meas tran ta when v(pp0)=$&vhalf rise=1 td=201n
meas tran tb when v(pp0)=$&vhalf rise=5 td=201n
if tb <= ta
  let tb = ta
end
let fplain = 4/(tb - ta)
let tinv = 1e12/(18*fplain)
let jeff = fmulti/fplain
let share = jeff/2.1
let fm = fmulti/1e6
let fp = fplain/1e6
echo f_multi_mhz = $&fm
echo f_plain_mhz = $&fp
echo t_inv_ps = $&tinv
echo j_eff = $&jeff
echo j_share = $&share
.endc

.end
