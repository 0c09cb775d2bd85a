* ----------------------------------------------------------------------------
* obuf.spice   duty-trim stages and clock driver
* ----------------------------------------------------------------------------
.subckt obuf vdd vss vco_out trim0 trim1 trim2 trim3 trim4 trim5 clk_out

XMNT0 trimb0 trim0 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ static complement code
XMPT0 trimb0 trim0 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ static complement code
XMNT1 trimb1 trim1 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ static complement code
XMPT1 trimb1 trim1 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ static complement code
XMNT2 trimb2 trim2 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ static complement code
XMPT2 trimb2 trim2 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ static complement code
XMNT3 trimb3 trim3 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ static complement code
XMPT3 trimb3 trim3 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ static complement code
XMNT4 trimb4 trim4 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ static complement code
XMPT4 trimb4 trim4 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ static complement code

XMPA1 pA1 vco_out vdd vdd pfet_01v8 W=3 L=0.15 nf=2 mult=1 $ ramp path, the resistor sets the slope
XRA1  pA1 na vss res_high_po_0p35 L=1.4 $ first ramp path, sets the coarse step
XMPA2 pA2 vco_out vdd vdd pfet_01v8 W=3 L=0.15 nf=2 mult=1 $ second ramp path
XMPAE pA3 trim5 pA2 vdd pfet_01v8 W=6 L=0.15 nf=2 mult=1 $ second path on when trim5 is low, halving the step
XRA2  pA3 na vss res_high_po_0p35 L=3.6 $ weaker than the first, sets the fine step
XMNA  na vco_out vss vss nfet_01v8 W=2 L=0.15 nf=2 mult=1 $ fast reset of the full bank
XCA0  na cA0 cap_mim_m3_1 W=1 L=1 MF=1 $ binary unit, delays the falling output edge
XMSA0 cA0 trim0 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHA0 cA0 trim0 na vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ holds the off plate on the ramp node
XCA1  na cA1 cap_mim_m3_1 W=1 L=1 MF=2 $ binary unit, delays the falling output edge
XMSA1 cA1 trim1 vss vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHA1 cA1 trim1 na vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ hold at the least width
XCA2  na cA2 cap_mim_m3_1 W=1 L=1 MF=4 $ binary unit, delays the falling output edge
XMSA2 cA2 trim2 vss vss nfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHA2 cA2 trim2 na vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ hold at the least width
XCA3  na cA3 cap_mim_m3_1 W=1 L=1 MF=8 $ binary unit, delays the falling output edge
XMSA3 cA3 trim3 vss vss nfet_01v8 W=3.36 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHA3 cA3 trim3 na vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ hold scaled with its cap
XCA4  na cA4 cap_mim_m3_1 W=1 L=1 MF=16 $ binary unit, delays the falling output edge
XMSA4 cA4 trim4 vss vss nfet_01v8 W=6.72 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHA4 cA4 trim4 na vdd pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ hold scaled with its cap
XMN1  x1  na  vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 $ light load on the ramp
XMP1  x1  na  vdd vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1 $ light load on the ramp
XMN2  x2  x1  vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1 $ inverts so both stages ramp upward
XMP2  x2  x1  vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1 $ inverts so both stages ramp upward

XMPB1 pB1 x2 vdd vdd pfet_01v8 W=3 L=0.15 nf=2 mult=1 $ ramp path, the resistor sets the slope
XRB1  pB1 nb vss res_high_po_0p35 L=1.4 $ first ramp path, sets the coarse step
XMPB2 pB2 x2 vdd vdd pfet_01v8 W=3 L=0.15 nf=2 mult=1 $ second ramp path
XMPBE pB3 trim5 pB2 vdd pfet_01v8 W=6 L=0.15 nf=2 mult=1 $ second path on when trim5 is low, halving the step
XRB2  pB3 nb vss res_high_po_0p35 L=3.6 $ weaker than the first, sets the fine step
XMNB  nb x2 vss vss nfet_01v8 W=2 L=0.15 nf=2 mult=1 $ fast reset of the full bank
XCB0  nb cB0 cap_mim_m3_1 W=1 L=1 MF=1 $ binary unit, delays the rising output edge
XMSB0 cB0 trimb0 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHB0 cB0 trimb0 nb vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ holds the off plate on the ramp node
XCB1  nb cB1 cap_mim_m3_1 W=1 L=1 MF=2 $ binary unit, delays the rising output edge
XMSB1 cB1 trimb1 vss vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHB1 cB1 trimb1 nb vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ hold at the least width
XCB2  nb cB2 cap_mim_m3_1 W=1 L=1 MF=4 $ binary unit, delays the rising output edge
XMSB2 cB2 trimb2 vss vss nfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHB2 cB2 trimb2 nb vdd pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ hold at the least width
XCB3  nb cB3 cap_mim_m3_1 W=1 L=1 MF=8 $ binary unit, delays the rising output edge
XMSB3 cB3 trimb3 vss vss nfet_01v8 W=3.36 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHB3 cB3 trimb3 nb vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ hold scaled with its cap
XCB4  nb cB4 cap_mim_m3_1 W=1 L=1 MF=16 $ binary unit, delays the rising output edge
XMSB4 cB4 trimb4 vss vss nfet_01v8 W=6.72 L=0.15 nf=1 mult=1 $ bank switch scaled with its cap
XMHB4 cB4 trimb4 nb vdd pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ hold scaled with its cap
XMN3  x3  nb  vss vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 $ light load on the ramp
XMP3  x3  nb  vdd vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1 $ light load on the ramp

XMN4  x4  x3  vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1 $ taper of four
XMP4  x4  x3  vdd vdd pfet_01v8 W=2.4 L=0.15 nf=2 mult=1 $ taper of four
XMN5  x5  x4  vss vss nfet_01v8 W=4 L=0.15 nf=2 mult=1 $ taper of four
XMP5  x5  x4  vdd vdd pfet_01v8 W=9 L=0.15 nf=4 mult=1 $ taper of four
XMN6  clk_out x5 vss vss nfet_01v8 W=14 L=0.15 nf=7 mult=1 $ 200 fF clock tree under 80 ps
XMP6  clk_out x5 vdd vdd pfet_01v8 W=34 L=0.15 nf=17 mult=1 $ rise matched to fall
CWNA  na  vss 1f $ wire
CWNB  nb  vss 1f $ wire
CWX5  x5  vss 2f $ wire to the final stage
CWOUT clk_out vss 5f $ wire to the output pin
.ends obuf
