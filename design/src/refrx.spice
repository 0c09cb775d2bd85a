* ---------------------------------------------------------------------------
* refrx.spice   reference clock receiver
* ---------------------------------------------------------------------------
* Two CMOS stages square the 50 ohm driven reference for the detector
.subckt refrx vdd vss ref_in ref_clk
XMN1 mid ref_in vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1          $ small input load on the 50 ohm line
XMP1 mid ref_in vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1          $ threshold near mid supply
XMN2 ref_clk mid vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1         $ drives detector and logic clock
XMP2 ref_clk mid vdd vdd pfet_01v8 W=4 L=0.15 nf=2 mult=1         $ balanced edges into 20 fF
CW1  mid vss 1f                                                   $ stage to stage
CW2  ref_clk vss 5f                                               $ route to detector and logic
.ends
