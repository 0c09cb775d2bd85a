* vbias   ring tail bias from vctrl with a floor current
* Tail current is the vctrl V-to-I plus a fixed floor, mirrored to vtailp and vtail
.subckt vbias vdd vss vctrl vtail vtailp
XMVI vtailp vctrl deg vss nfet_01v8_lvt W=4 L=1 nf=1 mult=1  $ V-to-I, long for flicker
XRDEG deg vss vss res_high_po_0p35 L=17.2  $ sets the gain
XRFL vtailp vss vss res_high_po_0p35 L=17.2  $ floor current below the window
XMPD vtailp vtailp vdd vdd pfet_01v8 W=4.8 L=0.3 nf=1 mult=1  $ header mirror diode
XMPM vtail vtailp vdd vdd pfet_01v8 W=4.8 L=0.3 nf=1 mult=1  $ copy to the foot diode
XMND vtail vtail vss vss nfet_01v8 W=2.4 L=0.3 nf=1 mult=1  $ foot mirror diode
XCP vdd vtailp cap_mim_m3_1 W=20 L=20 MF=4  $ holds vtailp against ring kicks
XCN vtail vss cap_mim_m3_1 W=20 L=20 MF=4  $ holds vtail against ring kicks
.ends
