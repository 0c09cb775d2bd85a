* -----------------------------------------------------------------------------
* vbias.spice   ring tail bias from vctrl, flat over temperature and supply
* -----------------------------------------------------------------------------
.subckt vbias vdd vss vctrl vtail vtailp

* V-to-I and floors
XMVI vm vctrl deg vss nfet_01v8_lvt W=6 L=2 nf=1 mult=1  $ V-to-I below its zero-TC point, so it rises when hot
XRDEG deg vss vss res_high_po_0p35 L=6  $ about 6.9 kohm, sets Kvco
XCL deg vss cap_mim_m3_1 W=16 L=16 MF=1  $ about 0.5 pF, a zero near 45 MHz that gives back the phase of the stacked diodes
XRFL vdd vz vss res_high_po_0p35 L=46.5  $ about 47 kohm, floor that rises with the supply, weighted for the short summing mirror
XMNZ vz vz zs vss nfet_01v8 W=12 L=1 nf=1 mult=1  $ floor diode in weak inversion, so the floor rises when hot
XRSZ zs vss vss res_high_po_0p35 L=13.3  $ about 14 kohm, degenerates the weak-inversion floor mirror, whose noise reached the ring
XMNF vm vz fs vss nfet_01v8 W=12 L=1 nf=1 mult=1  $ copies the supply-referenced floor into the sum
XRSF fs vss vss res_high_po_0p35 L=13.3  $ matches XRSZ
XRBI vdd vy vss res_high_po_0p35 L=52.7  $ 8 uA into the threshold reference
XMR1 vy vx vss vss nfet_01v8_lvt W=3 L=1 nf=1 mult=1  $ threshold reference, holds vx at one Vgs
XMR2 vm vy vx vss nfet_01v8_lvt W=6 L=1 nf=1 mult=1  $ follower that closes the reference loop
XRREF vx vss vss res_high_po_0p35 L=22  $ about 23 kohm, floor of Vgs/R that falls when hot and ignores the supply

* summing diode and mirrors
XMPV vm vm vdd vdd pfet_01v8_lvt W=9 L=0.75 nf=1 mult=1  $ summing diode at 58 % of the foot current, so its white noise is a smaller share
XMPC vtail vm vdd vdd pfet_01v8_lvt W=16.1 L=0.75 nf=1 mult=1  $ copy at 1.79 to the foot diode, narrow and short to keep the vm pole high; centres the bands between N = 16 at ss_hot and N = 8 at ff_cold

* foot diode, eight 0.3 um devices in series
XMND1 vtail vtail nd1 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1  $ a series stack of ring-length devices tracks the ring foot, a long device does not
XMND2 nd1 vtail nd2 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1
XMND3 nd2 vtail nd3 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1
XMND4 nd3 vtail nd4 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1
XMND5 nd4 vtail nd5 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1
XMND6 nd5 vtail nd6 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1
XMND7 nd6 vtail nd7 vss nfet_01v8 W=60 L=0.3 nf=1 mult=1
XMND8 nd7 vtail vss vss nfet_01v8 W=60 L=0.3 nf=1 mult=1

* copy to the header diode, four in series
XMNC1 vtailp vtail nc1 vss nfet_01v8 W=30 L=0.3 nf=1 mult=1  $ stacked like the foot diode for its flicker noise
XMNC2 nc1 vtail nc2 vss nfet_01v8 W=30 L=0.3 nf=1 mult=1
XMNC3 nc2 vtail nc3 vss nfet_01v8 W=30 L=0.3 nf=1 mult=1
XMNC4 nc3 vtail vss vss nfet_01v8 W=30 L=0.3 nf=1 mult=1
XMPD vtailp vtailp vdd vdd pfet_01v8 W=12.48 L=0.3 nf=1 mult=1  $ header mirror diode, 1/7.7 of a ring header, no MIM

* wire estimates
CWT vtail vss 20f  $ foot bias route along the nine stages
CWP vtailp vss 20f  $ header bias route along the nine stages
CWM vm vss 3f
CWZ vz vss 1f
CWX vx vss 1f
CWY vy vss 1f
.ends
