* ----------------------------------------------------------------------------
* dcd.spice   duty detector with chopped comparator
* ----------------------------------------------------------------------------
.subckt dcd vdd vss clk_out swap dcd_out

XMNI0 ck_n clk_out vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ small load on the clock tree
XMPI0 ck_n clk_out vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ small load on the clock tree
XMNI1 ck_p ck_n vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ true copy for the integrator
XMPI1 ck_p ck_n vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ true copy for the integrator
XMNI2 ck_m ck_n vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ complement
XMPI2 ck_m ck_n vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ complement
XMNI3 ck_c ck_m vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ same depth as the true path
XMPI3 ck_c ck_m vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ same depth as the true path

XRP1  ck_p ap1 vss res_high_po_0p35 L=100 $ first pole near 10 MHz
XCP1  ap1 vss cap_mim_m3_1 W=8 L=8 MF=1 $ first pole
XRP2  ap1 ap2 vss res_high_po_0p35 L=100 $ second pole, ripple under 1 mV
XCP2  ap2 vss cap_mim_m3_1 W=8 L=8 MF=1 $ second pole
XRM1  ck_c am1 vss res_high_po_0p35 L=100 $ matched complement integrator
XCM1  am1 vss cap_mim_m3_1 W=8 L=8 MF=1 $ matched complement integrator
XRM2  am1 am2 vss res_high_po_0p35 L=100 $ matched complement integrator
XCM2  am2 vss cap_mim_m3_1 W=8 L=8 MF=1 $ matched complement integrator

XMNS0 swapb swap vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ chopper phase
XMPS0 swapb swap vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ chopper phase
XMNC1 inp swapb ap2 vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ straight when swap is low
XMPC1 inp swap  ap2 vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ straight when swap is low
XMNC2 inm swapb am2 vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ straight when swap is low
XMPC2 inm swap  am2 vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ straight when swap is low
XMNC3 inp swap  am2 vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ crossed when swap is high
XMPC3 inp swapb am2 vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ crossed when swap is high
XMNC4 inm swap  ap2 vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ crossed when swap is high
XMPC4 inm swapb ap2 vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ crossed when swap is high

XRB   vdd bn vss res_high_po_0p35 L=80 $ about 10 uA reference
XMNB  bn  bn  vss vss nfet_01v8 W=1 L=1 nf=1 mult=1 $ bias diode
XMNT  tail bn vss vss nfet_01v8 W=2 L=1 nf=1 mult=1 $ 20 uA tail
XMN1  o1  inp tail vss nfet_01v8 W=4 L=0.5 nf=2 mult=1 $ input pair, offset is chopped out
XMN2  o2  inm tail vss nfet_01v8 W=4 L=0.5 nf=2 mult=1 $ input pair, offset is chopped out
XMP1  o1  o1  vdd vdd pfet_01v8 W=2 L=0.5 nf=1 mult=1 $ mirror load
XMP2  o2  o1  vdd vdd pfet_01v8 W=2 L=0.5 nf=1 mult=1 $ mirror load
XMN3  o3  o2  vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ gain stage
XMP3  o3  o2  vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ gain stage
XMN4  o4  o3  vss vss nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ full swing
XMP4  o4  o3  vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ full swing
XUX   o4 swap vss vss vdd vdd dcd_out sky130_fd_sc_hd__xor2_1 $ undoes the input swap
.ends dcd
