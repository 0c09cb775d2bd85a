v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* ring_stage.sch   one starved stage of the ring with its band bank
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -370 20 -400 {lab=vdd}
N 220 -210 220 -190 {lab=ps}
N 220 -130 220 -100 {lab=out}
N 220 -100 220 -70 {lab=out}
N 220 -10 220 10 {lab=ns}
N 20 170 20 220 {lab=vss}
N 20 -340 60 -340 {lab=vdd}
N 20 -260 60 -260 {lab=vdd}
N 20 -160 60 -160 {lab=vdd}
N 220 -160 260 -160 {lab=vdd}
N 260 -160 260 -400 {lab=vdd}
N 20 -40 60 -40 {lab=vss}
N 20 60 60 60 {lab=vss}
N 20 140 60 140 {lab=vss}
N 220 -40 260 -40 {lab=vss}
N 260 -40 260 220 {lab=vss}
N -300 -340 -20 -340 {lab=ring_enb}
N -300 -260 -20 -260 {lab=vtailp}
N -20 -160 -60 -160 {lab=in3}
N -60 -40 -20 -40 {lab=in3}
N -300 -100 -60 -100 {lab=in3}
N 180 -160 140 -160 {lab=in1}
N 140 -160 140 -40 {lab=in1}
N 140 -40 180 -40 {lab=in1}
N 140 -160 140 -440 {lab=in1}
N 140 -440 -300 -440 {lab=in1}
N -300 60 -20 60 {lab=vtail}
N -300 140 -20 140 {lab=ring_en}
N 620 -330 620 -400 {lab=vdd}
N 620 -300 660 -300 {lab=vdd}
N 660 -300 660 -400 {lab=vdd}
N 620 -270 620 -100 {lab=out}
N 620 -100 620 70 {lab=out}
N 620 130 620 220 {lab=vss}
N 620 100 660 100 {lab=vss}
N 660 100 660 220 {lab=vss}
N 520 -300 580 -300 {lab=rstp}
N 520 100 580 100 {lab=rstn}
N 880 -40 860 -40 {lab=band0}
N 840 -70 840 -100 {lab=out}
N 920 -70 920 -100 {lab=out}
N 840 -10 840 10 {lab=cb0}
N 840 10 840 30 {lab=cb0}
N 920 -10 840 -10 {lab=cb0}
N 840 90 840 220 {lab=vss}
N 840 60 880 60 {lab=vss}
N 880 60 880 220 {lab=vss}
N 920 -40 940 -40 {lab=vdd}
N 940 -40 940 -400 {lab=vdd}
N 740 60 800 60 {lab=band0}
N 1120 -40 1100 -40 {lab=band1}
N 1080 -70 1080 -100 {lab=out}
N 1160 -70 1160 -100 {lab=out}
N 1080 -10 1080 10 {lab=cb1}
N 1080 10 1080 30 {lab=cb1}
N 1160 -10 1080 -10 {lab=cb1}
N 1080 90 1080 220 {lab=vss}
N 1080 60 1120 60 {lab=vss}
N 1120 60 1120 220 {lab=vss}
N 1160 -40 1180 -40 {lab=vdd}
N 1180 -40 1180 -400 {lab=vdd}
N 980 60 1040 60 {lab=band1}
N 1360 -40 1340 -40 {lab=band2}
N 1320 -70 1320 -100 {lab=out}
N 1400 -70 1400 -100 {lab=out}
N 1320 -10 1320 10 {lab=cb2}
N 1320 10 1320 30 {lab=cb2}
N 1400 -10 1320 -10 {lab=cb2}
N 1320 90 1320 220 {lab=vss}
N 1320 60 1360 60 {lab=vss}
N 1360 60 1360 220 {lab=vss}
N 1400 -40 1420 -40 {lab=vdd}
N 1420 -40 1420 -400 {lab=vdd}
N 1220 60 1280 60 {lab=band2}
N 1600 -40 1580 -40 {lab=band3}
N 1560 -70 1560 -100 {lab=out}
N 1640 -70 1640 -100 {lab=out}
N 1560 -10 1560 10 {lab=cb3}
N 1560 10 1560 30 {lab=cb3}
N 1640 -10 1560 -10 {lab=cb3}
N 1560 90 1560 220 {lab=vss}
N 1560 60 1600 60 {lab=vss}
N 1600 60 1600 220 {lab=vss}
N 1640 -40 1660 -40 {lab=vdd}
N 1660 -40 1660 -400 {lab=vdd}
N 1460 60 1520 60 {lab=band3}
N 20 -230 20 -210 {lab=ps}
N 20 -210 20 -190 {lab=ps}
N 20 -100 220 -100 {lab=out}
N 20 -10 20 10 {lab=ns}
N 20 10 20 30 {lab=ns}
N 20 -130 20 -100 {lab=out}
N 20 -100 20 -70 {lab=out}
N 60 -340 60 -400 {lab=vdd}
N 60 -160 60 -260 {lab=vdd}
N 60 -260 60 -340 {lab=vdd}
N 20 -400 60 -400 {lab=vdd}
N 60 -400 260 -400 {lab=vdd}
N 20 220 60 220 {lab=vss}
N 60 -40 60 60 {lab=vss}
N 60 60 60 140 {lab=vss}
N 60 140 60 220 {lab=vss}
N 60 220 260 220 {lab=vss}
N -60 -160 -60 -100 {lab=in3}
N -60 -100 -60 -40 {lab=in3}
N 260 -400 620 -400 {lab=vdd}
N 620 -400 660 -400 {lab=vdd}
N 220 -100 620 -100 {lab=out}
N 260 220 620 220 {lab=vss}
N 620 220 660 220 {lab=vss}
N 620 -100 840 -100 {lab=out}
N 840 -100 920 -100 {lab=out}
N 660 220 840 220 {lab=vss}
N 840 220 880 220 {lab=vss}
N 920 -100 1080 -100 {lab=out}
N 1080 -100 1160 -100 {lab=out}
N 880 220 1080 220 {lab=vss}
N 1080 220 1120 220 {lab=vss}
N 940 -400 1180 -400 {lab=vdd}
N 1160 -100 1320 -100 {lab=out}
N 1320 -100 1400 -100 {lab=out}
N 1120 220 1320 220 {lab=vss}
N 1320 220 1360 220 {lab=vss}
N 1180 -400 1420 -400 {lab=vdd}
N 1400 -100 1560 -100 {lab=out}
N 1560 -100 1640 -100 {lab=out}
N 1640 -100 1700 -100 {lab=out}
N 1360 220 1560 220 {lab=vss}
N 1560 220 1600 220 {lab=vss}
N 1600 220 1700 220 {lab=vss}
N 1420 -400 1660 -400 {lab=vdd}
N 1660 -400 1700 -400 {lab=vdd}
N 20 -310 20 -300 {lab=pt}
N 20 -300 20 -290 {lab=pt}
N 20 -210 120 -210 {lab=ps}
N 120 -210 220 -210 {lab=ps}
N 220 10 120 10 {lab=ns}
N 120 10 20 10 {lab=ns}
N 20 90 20 100 {lab=nt}
N 20 100 20 110 {lab=nt}
N 660 -400 700 -400 {lab=vdd}
N 700 -400 940 -400 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MSP
W=72
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MHP
W=96
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP3
W=15.75
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MP1
W=6.75
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=MN3
W=3.6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=MN1
W=5.4
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MFN
W=48
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MSN
W=36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MRP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MRN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_wire.sym} 20 -300 0 0 {name=l10 lab=pt}
C {lab_wire.sym} 120 -210 0 0 {name=l11 lab=ps}
C {lab_wire.sym} 120 10 0 0 {name=l12 lab=ns}
C {lab_wire.sym} 20 100 0 0 {name=l13 lab=nt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -40 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=MB0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=MH0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_wire.sym} 860 -40 0 0 {name=l17 lab=band0}
C {lab_wire.sym} 840 10 0 0 {name=l18 lab=cb0}
C {ipin.sym} 740 60 0 0 {name=p20 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -40 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2.4 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 60 0 0 {name=MB1
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -40 0 0 {name=MH1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_wire.sym} 1100 -40 0 0 {name=l23 lab=band1}
C {lab_wire.sym} 1080 10 0 0 {name=l24 lab=cb1}
C {ipin.sym} 980 60 0 0 {name=p21 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -40 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2.4 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MB2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -40 0 0 {name=MH2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_wire.sym} 1340 -40 0 0 {name=l29 lab=band2}
C {lab_wire.sym} 1320 10 0 0 {name=l30 lab=cb2}
C {ipin.sym} 1220 60 0 0 {name=p22 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -40 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2.4 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 60 0 0 {name=MB3
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -40 0 0 {name=MH3
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_wire.sym} 1580 -40 0 0 {name=l35 lab=band3}
C {lab_wire.sym} 1560 10 0 0 {name=l36 lab=cb3}
C {ipin.sym} 1460 60 0 0 {name=p23 lab=band3}
C {iopin.sym} 700 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} 1700 220 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p2 lab=vtail}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=vtailp}
C {ipin.sym} -300 140 0 0 {name=p4 lab=ring_en}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=ring_enb}
C {ipin.sym} 520 -300 0 0 {name=p6 lab=rstp}
C {ipin.sym} 520 100 0 0 {name=p7 lab=rstn}
C {ipin.sym} -300 -440 0 0 {name=p8 lab=in1}
C {ipin.sym} -300 -100 0 0 {name=p9 lab=in3}
C {opin.sym} 1700 -100 0 0 {name=p10 lab=out}
T {ring_en switch, wide to keep the stack fast} -290 -365 0 0 0.2 0.2 {layer=8}
T {starves the pull-up, 19.5x the bias diode} -290 -285 0 0 0.2 0.2 {layer=8}
T {PMOS look-back 3, weight 0.35} -290 -185 0 0 0.2 0.2 {layer=8}
T {NMOS look-back 3, weight 0.2} -290 -65 0 0 0.2 0.2 {layer=8}
T {starves the pull-down, 19.5x the bias diode} -290 35 0 0 0.2 0.2 {layer=8}
T {ring_en switch} -290 115 0 0 0.2 0.2 {layer=8}
T {PMOS look-back 1, weight 0.15} 280 -185 0 0 0.2 0.2 {layer=8}
T {NMOS look-back 1, weight 0.3} 280 -65 0 0 0.2 0.2 {layer=8}
T {small, only holds the snapshot against leakage} 680 -345 0 0 0.2 0.2 {layer=8}
T {small, only holds the snapshot against leakage} 680 125 0 0 0.2 0.2 {layer=8}
T {band bit 0, 1 unit} 820 -160 0 0 0.2 0.2 {layer=8}
T {switch widened for its on resistance} 740 250 0 0 0.2 0.2 {layer=8}
T {MH ties the off plate to its phase} 740 275 0 0 0.2 0.2 {layer=8}
T {band bit 1, 2 units} 1060 -160 0 0 0.2 0.2 {layer=8}
T {switch widened for its on resistance} 980 250 0 0 0.2 0.2 {layer=8}
T {MH ties the off plate to its phase} 980 275 0 0 0.2 0.2 {layer=8}
T {band bit 2, 4 units} 1300 -160 0 0 0.2 0.2 {layer=8}
T {switch scaled with its capacitor} 1220 250 0 0 0.2 0.2 {layer=8}
T {MH ties the off plate to its phase, scaled with the bit} 1220 275 0 0 0.2 0.2 {layer=8}
T {band bit 3, 8 units} 1540 -160 0 0 0.2 0.2 {layer=8}
T {switch scaled with its capacitor} 1460 250 0 0 0.2 0.2 {layer=8}
T {MH ties the off plate to its phase, scaled with the bit} 1460 275 0 0 0.2 0.2 {layer=8}
