* -----------------------------------------------------------------------------
* vbias.spice   ring tail bias from vctrl, flat over temperature and supply
* -----------------------------------------------------------------------------
.subckt vbias vdd vss vctrl vtail vtailp

* V-to-I and floors
XMVI vm vctrl deg vss nfet_01v8_lvt W=4 L=2 nf=1 mult=1  $ V-to-I below its zero-TC point, so it rises when hot
XRDEG deg vss vss res_high_po_0p35 L=9.0  $ about 9.9 kohm, sets Kvco
XRFL vdd vz vss res_high_po_0p35 L=89.8  $ about 90 kohm, floor that rises with the supply, weighted for the short summing mirror
XMNZ vz vz vss vss nfet_01v8 W=8 L=1 nf=1 mult=1  $ floor diode in weak inversion, so the floor rises when hot
XMNF vm vz vss vss nfet_01v8 W=8 L=1 nf=1 mult=1  $ copies the supply-referenced floor into the sum
XRBI vdd vy vss res_high_po_0p35 L=79  $ 5.6 uA into the threshold reference
XMR1 vy vx vss vss nfet_01v8_lvt W=2 L=1 nf=1 mult=1  $ threshold reference, holds vx at one Vgs
XMR2 vm vy vx vss nfet_01v8_lvt W=4 L=1 nf=1 mult=1  $ follower that closes the reference loop
XRREF vx vss vss res_high_po_0p35 L=33  $ about 34 kohm, floor of Vgs/R that falls when hot and ignores the supply

* summing diode and mirrors
XMPV vm vm vdd vdd pfet_01v8_lvt W=32 L=1 nf=1 mult=1  $ summing diode, 1 um keeps the vm pole above 100 MHz
XMPC vtail vm vdd vdd pfet_01v8_lvt W=83.2 L=1 nf=1 mult=1  $ copy at 2.6 to the foot diode
XMND vtail vtail vss vss nfet_01v8 W=6.24 L=0.3 nf=1 mult=1  $ foot mirror diode, 1/5.1 of a ring foot, no MIM so vtail settles in ns
XMNC vtailp vtail vss vss nfet_01v8 W=6.24 L=0.3 nf=1 mult=1  $ copy to the header diode
XMPD vtailp vtailp vdd vdd pfet_01v8 W=12.48 L=0.3 nf=1 mult=1  $ header mirror diode, 1/5.1 of a ring header, no MIM

* wire estimates
CWT vtail vss 20f  $ foot bias route along the nine stages
CWP vtailp vss 20f  $ header bias route along the nine stages
CWM vm vss 3f
CWZ vz vss 1f
CWX vx vss 1f
CWY vy vss 1f
.ends
