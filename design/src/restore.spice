* ----------------------------------------------------------------------------
* restore.spice   ring tap to full-swing CMOS clock
* ----------------------------------------------------------------------------
.subckt restore vdd vss ph_a ph_b vco_div vco_out

XMNA1 da  ph_a vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ small first stage, about 2.5 fF on the tap
XMPA1 da  ph_a vdd vdd pfet_01v8 W=1.2 L=0.15 nf=1 mult=1 $ threshold near mid-supply
XMNA2 vco_div da vss vss nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 $ 10 fF divider clock and wire
XMPA2 vco_div da vdd vdd pfet_01v8 W=3 L=0.15 nf=2 mult=1 $ matched rise and fall
XMNB1 db  ph_b vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ same tap load as the divider path
XMPB1 db  ph_b vdd vdd pfet_01v8 W=1.2 L=0.15 nf=1 mult=1 $ threshold near mid-supply
XMNB2 vco_out db vss vss nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 $ trim stage input
XMPB2 vco_out db vdd vdd pfet_01v8 W=3 L=0.15 nf=2 mult=1 $ matched rise and fall
CWDA  da  vss 0.5f $ wire
CWDB  db  vss 0.5f $ wire
CWDIV vco_div vss 3f $ wire to the divider
CWOUT vco_out vss 2f $ wire to the trim stage
.ends restore
