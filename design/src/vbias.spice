* vbias   ring tail bias from vctrl, flat over temperature and supply
* Sum of a vctrl V-to-I, a threshold-referenced floor and a supply-referenced floor, mirrored to vtail and vtailp
.subckt vbias vdd vss vctrl vtail vtailp
XMVI vm vctrl deg vss nfet_01v8_lvt W=4 L=2 nf=1 mult=1  $ V-to-I below its zero-TC point, so it rises when hot
XRDEG deg vss vss res_high_po_0p35 L=9.39  $ 10.3 kohm, sets Kvco
XRFL vdd vz vss res_high_po_0p35 L=74.8  $ 75 kohm, floor that rises with the supply
XMNZ vz vz vss vss nfet_01v8 W=8 L=1 nf=1 mult=1  $ floor diode in weak inversion, so the floor rises when hot
XMNF vm vz vss vss nfet_01v8 W=8 L=1 nf=1 mult=1  $ copies the supply-referenced floor into the sum
XRBI vdd vy vss res_high_po_0p35 L=79  $ 5.6 uA into the threshold reference
XMR1 vy vx vss vss nfet_01v8_lvt W=2 L=1 nf=1 mult=1  $ threshold reference, holds vx at one Vgs
XMR2 vm vy vx vss nfet_01v8_lvt W=4 L=1 nf=1 mult=1  $ follower that closes the reference loop
XRREF vx vss vss res_high_po_0p35 L=36  $ 37 kohm, floor of Vgs/R that falls when hot and ignores the supply
XMPV vm vm vdd vdd pfet_01v8_lvt W=64 L=2 nf=1 mult=1  $ summing diode, long so the copy holds over supply
XMPC vtail vm vdd vdd pfet_01v8_lvt W=64 L=2 nf=1 mult=1  $ copy to the foot diode
XMND vtail vtail vss vss nfet_01v8 W=2.4 L=0.3 nf=1 mult=1  $ foot mirror diode, 1/13.3 of the ring foot
XMNC vtailp vtail vss vss nfet_01v8 W=2.4 L=0.3 nf=1 mult=1  $ copy to the header diode
XMPD vtailp vtailp vdd vdd pfet_01v8 W=4.8 L=0.3 nf=1 mult=1  $ header mirror diode, 1/13.3 of the ring header
XCP vdd vtailp cap_mim_m3_1 W=20 L=20 MF=4  $ holds vtailp against ring kicks
XCN vtail vss cap_mim_m3_1 W=20 L=20 MF=4  $ holds vtail against ring kicks
.ends
