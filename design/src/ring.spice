* ring   nine-stage multi-path gated ring oscillator
* Band code: band 0 is the fastest and band 15 the slowest, every set bit switches in MIM units
* Look-backs J = {1, 3}; ring_en low holds every stage, ring_rst then sets ph0 ph2 ph4 ph6 ph8 high
.subckt ring vdd vss vtail vtailp band0 band1 band2 band3 ring_en ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
XMENP ring_enb ring_en vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1  $ ring_en complement for the PMOS switches
XMENN ring_enb ring_en vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XMRSP ring_rstb ring_rst vdd vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1  $ ring_rst complement
XMRSN ring_rstb ring_rst vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XMHP0 ps0 vtailp pt0 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1  $ starves the pull-up, 13x the bias diode
XMSP0 pt0 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1  $ ring_en gate switch, wide to keep the stack fast
XMP3_0 ph0 ph6 ps0 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1  $ PMOS look-back 3, weight 0.35
XMP1_0 ph0 ph8 ps0 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1  $ PMOS look-back 1, weight 0.15
XMN3_0 ph0 ph6 ns0 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1  $ NMOS look-back 3, weight 0.2
XMN1_0 ph0 ph8 ns0 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1  $ NMOS look-back 1, weight 0.3
XMSN0 nt0 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1  $ ring_en gate switch
XMFN0 ns0 vtail nt0 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1  $ starves the pull-down, 13x the bias diode
XMR0 ph0 ring_rstb vdd vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1  $ small, only holds the snapshot against leakage
XC0_0 ph0 cb0_0 cap_mim_m3_1 W=2 L=2 MF=1  $ band bit 0, 1 unit
XMB0_0 cb0_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1  $ switch scaled with its capacitor
XC0_1 ph0 cb0_1 cap_mim_m3_1 W=2 L=2 MF=2  $ band bit 1, 2 units
XMB0_1 cb0_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC0_2 ph0 cb0_2 cap_mim_m3_1 W=2 L=2 MF=4  $ band bit 2, 4 units
XMB0_2 cb0_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC0_3 ph0 cb0_3 cap_mim_m3_1 W=2 L=2 MF=8  $ band bit 3, 8 units
XMB0_3 cb0_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW0 ph0 vss 5f  $ wire estimate, look-back 3 runs
XMHP1 ps1 vtailp pt1 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP1 pt1 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_1 ph1 ph7 ps1 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_1 ph1 ph0 ps1 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_1 ph1 ph7 ns1 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_1 ph1 ph0 ns1 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN1 nt1 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN1 ns1 vtail nt1 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR1 ph1 ring_rst vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1  $ holds the snapshot low
XC1_0 ph1 cb1_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB1_0 cb1_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC1_1 ph1 cb1_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB1_1 cb1_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC1_2 ph1 cb1_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB1_2 cb1_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC1_3 ph1 cb1_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB1_3 cb1_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW1 ph1 vss 5f
XMHP2 ps2 vtailp pt2 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP2 pt2 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_2 ph2 ph8 ps2 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_2 ph2 ph1 ps2 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_2 ph2 ph8 ns2 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_2 ph2 ph1 ns2 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN2 nt2 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN2 ns2 vtail nt2 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR2 ph2 ring_rstb vdd vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC2_0 ph2 cb2_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB2_0 cb2_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC2_1 ph2 cb2_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB2_1 cb2_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC2_2 ph2 cb2_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB2_2 cb2_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC2_3 ph2 cb2_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB2_3 cb2_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW2 ph2 vss 5f
XMHP3 ps3 vtailp pt3 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP3 pt3 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_3 ph3 ph0 ps3 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_3 ph3 ph2 ps3 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_3 ph3 ph0 ns3 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_3 ph3 ph2 ns3 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN3 nt3 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN3 ns3 vtail nt3 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR3 ph3 ring_rst vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC3_0 ph3 cb3_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB3_0 cb3_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC3_1 ph3 cb3_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB3_1 cb3_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC3_2 ph3 cb3_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB3_2 cb3_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC3_3 ph3 cb3_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB3_3 cb3_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW3 ph3 vss 5f
XMHP4 ps4 vtailp pt4 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP4 pt4 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_4 ph4 ph1 ps4 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_4 ph4 ph3 ps4 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_4 ph4 ph1 ns4 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_4 ph4 ph3 ns4 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN4 nt4 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN4 ns4 vtail nt4 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR4 ph4 ring_rstb vdd vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC4_0 ph4 cb4_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB4_0 cb4_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC4_1 ph4 cb4_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB4_1 cb4_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC4_2 ph4 cb4_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB4_2 cb4_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC4_3 ph4 cb4_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB4_3 cb4_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW4 ph4 vss 5f
XMHP5 ps5 vtailp pt5 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP5 pt5 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_5 ph5 ph2 ps5 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_5 ph5 ph4 ps5 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_5 ph5 ph2 ns5 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_5 ph5 ph4 ns5 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN5 nt5 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN5 ns5 vtail nt5 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR5 ph5 ring_rst vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC5_0 ph5 cb5_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB5_0 cb5_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC5_1 ph5 cb5_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB5_1 cb5_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC5_2 ph5 cb5_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB5_2 cb5_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC5_3 ph5 cb5_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB5_3 cb5_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW5 ph5 vss 5f
XMHP6 ps6 vtailp pt6 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP6 pt6 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_6 ph6 ph3 ps6 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_6 ph6 ph5 ps6 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_6 ph6 ph3 ns6 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_6 ph6 ph5 ns6 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN6 nt6 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN6 ns6 vtail nt6 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR6 ph6 ring_rstb vdd vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC6_0 ph6 cb6_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB6_0 cb6_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC6_1 ph6 cb6_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB6_1 cb6_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC6_2 ph6 cb6_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB6_2 cb6_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC6_3 ph6 cb6_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB6_3 cb6_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW6 ph6 vss 5f
XMHP7 ps7 vtailp pt7 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP7 pt7 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_7 ph7 ph4 ps7 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_7 ph7 ph6 ps7 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_7 ph7 ph4 ns7 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_7 ph7 ph6 ns7 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN7 nt7 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN7 ns7 vtail nt7 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR7 ph7 ring_rst vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC7_0 ph7 cb7_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB7_0 cb7_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC7_1 ph7 cb7_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB7_1 cb7_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC7_2 ph7 cb7_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB7_2 cb7_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC7_3 ph7 cb7_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB7_3 cb7_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW7 ph7 vss 5f
XMHP8 ps8 vtailp pt8 vdd pfet_01v8 W=64 L=0.3 nf=1 mult=1
XMSP8 pt8 ring_enb vdd vdd pfet_01v8 W=48 L=0.15 nf=1 mult=1
XMP3_8 ph8 ph5 ps8 vdd pfet_01v8 W=10.5 L=0.15 nf=1 mult=1
XMP1_8 ph8 ph7 ps8 vdd pfet_01v8 W=4.5 L=0.15 nf=1 mult=1
XMN3_8 ph8 ph5 ns8 vss nfet_01v8_lvt W=2.4 L=0.15 nf=1 mult=1
XMN1_8 ph8 ph7 ns8 vss nfet_01v8_lvt W=3.6 L=0.15 nf=1 mult=1
XMSN8 nt8 ring_en vss vss nfet_01v8 W=24 L=0.15 nf=1 mult=1
XMFN8 ns8 vtail nt8 vss nfet_01v8 W=32 L=0.3 nf=1 mult=1
XMR8 ph8 ring_rstb vdd vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XC8_0 ph8 cb8_0 cap_mim_m3_1 W=2 L=2 MF=1
XMB8_0 cb8_0 band0 vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1
XC8_1 ph8 cb8_1 cap_mim_m3_1 W=2 L=2 MF=2
XMB8_1 cb8_1 band1 vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1
XC8_2 ph8 cb8_2 cap_mim_m3_1 W=2 L=2 MF=4
XMB8_2 cb8_2 band2 vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1
XC8_3 ph8 cb8_3 cap_mim_m3_1 W=2 L=2 MF=8
XMB8_3 cb8_3 band3 vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1
CW8 ph8 vss 5f
.ends
