v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* ring.sch   nine-stage multi-path gated ring oscillator
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -110 -80 -110 -340 {lab=vdd}
N -90 -80 -90 -120 {lab=vss}
N -70 -80 -70 -240 {lab=vtail}
N -50 -80 -50 -220 {lab=vtailp}
N -30 -80 -30 -320 {lab=ring_en}
N -10 -80 -10 -280 {lab=ring_enb}
N 10 -80 10 -260 {lab=ring_rstb}
N 30 -80 30 -120 {lab=vss}
N 50 -80 50 -200 {lab=band0}
N 70 -80 70 -180 {lab=band1}
N 90 -80 90 -160 {lab=band2}
N 110 -80 110 -140 {lab=band3}
N 160 0 200 0 {lab=ph0}
N 200 0 200 120 {lab=ph0}
N -160 -20 -200 -20 {lab=ph8}
N -200 -20 -200 280 {lab=ph8}
N -160 20 -180 20 {lab=ph6}
N -180 20 -180 240 {lab=ph6}
N 590 -80 590 -340 {lab=vdd}
N 610 -80 610 -120 {lab=vss}
N 630 -80 630 -240 {lab=vtail}
N 650 -80 650 -220 {lab=vtailp}
N 670 -80 670 -320 {lab=ring_en}
N 690 -80 690 -280 {lab=ring_enb}
N 710 -80 710 -340 {lab=vdd}
N 730 -80 730 -300 {lab=ring_rst}
N 750 -80 750 -200 {lab=band0}
N 770 -80 770 -180 {lab=band1}
N 790 -80 790 -160 {lab=band2}
N 810 -80 810 -140 {lab=band3}
N 860 0 900 0 {lab=ph1}
N 900 0 900 140 {lab=ph1}
N 540 -20 500 -20 {lab=ph0}
N 500 -20 500 120 {lab=ph0}
N 540 20 520 20 {lab=ph7}
N 520 20 520 260 {lab=ph7}
N 1290 -80 1290 -340 {lab=vdd}
N 1310 -80 1310 -120 {lab=vss}
N 1330 -80 1330 -240 {lab=vtail}
N 1350 -80 1350 -220 {lab=vtailp}
N 1370 -80 1370 -320 {lab=ring_en}
N 1390 -80 1390 -280 {lab=ring_enb}
N 1410 -80 1410 -260 {lab=ring_rstb}
N 1430 -80 1430 -120 {lab=vss}
N 1450 -80 1450 -200 {lab=band0}
N 1470 -80 1470 -180 {lab=band1}
N 1490 -80 1490 -160 {lab=band2}
N 1510 -80 1510 -140 {lab=band3}
N 1560 0 1600 0 {lab=ph2}
N 1600 0 1600 160 {lab=ph2}
N 1240 -20 1200 -20 {lab=ph1}
N 1200 -20 1200 140 {lab=ph1}
N 1240 20 1220 20 {lab=ph8}
N 1220 20 1220 280 {lab=ph8}
N 1990 -80 1990 -340 {lab=vdd}
N 2010 -80 2010 -120 {lab=vss}
N 2030 -80 2030 -240 {lab=vtail}
N 2050 -80 2050 -220 {lab=vtailp}
N 2070 -80 2070 -320 {lab=ring_en}
N 2090 -80 2090 -280 {lab=ring_enb}
N 2110 -80 2110 -340 {lab=vdd}
N 2130 -80 2130 -300 {lab=ring_rst}
N 2150 -80 2150 -200 {lab=band0}
N 2170 -80 2170 -180 {lab=band1}
N 2190 -80 2190 -160 {lab=band2}
N 2210 -80 2210 -140 {lab=band3}
N 2260 0 2300 0 {lab=ph3}
N 2300 0 2300 180 {lab=ph3}
N 1940 -20 1900 -20 {lab=ph2}
N 1900 -20 1900 160 {lab=ph2}
N 1940 20 1920 20 {lab=ph0}
N 1920 20 1920 120 {lab=ph0}
N 2690 -80 2690 -340 {lab=vdd}
N 2710 -80 2710 -120 {lab=vss}
N 2730 -80 2730 -240 {lab=vtail}
N 2750 -80 2750 -220 {lab=vtailp}
N 2770 -80 2770 -320 {lab=ring_en}
N 2790 -80 2790 -280 {lab=ring_enb}
N 2810 -80 2810 -260 {lab=ring_rstb}
N 2830 -80 2830 -120 {lab=vss}
N 2850 -80 2850 -200 {lab=band0}
N 2870 -80 2870 -180 {lab=band1}
N 2890 -80 2890 -160 {lab=band2}
N 2910 -80 2910 -140 {lab=band3}
N 2960 0 3000 0 {lab=ph4}
N 3000 0 3000 200 {lab=ph4}
N 2640 -20 2600 -20 {lab=ph3}
N 2600 -20 2600 180 {lab=ph3}
N 2640 20 2620 20 {lab=ph1}
N 2620 20 2620 140 {lab=ph1}
N 3390 -80 3390 -340 {lab=vdd}
N 3410 -80 3410 -120 {lab=vss}
N 3430 -80 3430 -240 {lab=vtail}
N 3450 -80 3450 -220 {lab=vtailp}
N 3470 -80 3470 -320 {lab=ring_en}
N 3490 -80 3490 -280 {lab=ring_enb}
N 3510 -80 3510 -340 {lab=vdd}
N 3530 -80 3530 -300 {lab=ring_rst}
N 3550 -80 3550 -200 {lab=band0}
N 3570 -80 3570 -180 {lab=band1}
N 3590 -80 3590 -160 {lab=band2}
N 3610 -80 3610 -140 {lab=band3}
N 3660 0 3700 0 {lab=ph5}
N 3700 0 3700 220 {lab=ph5}
N 3340 -20 3300 -20 {lab=ph4}
N 3300 -20 3300 200 {lab=ph4}
N 3340 20 3320 20 {lab=ph2}
N 3320 20 3320 160 {lab=ph2}
N 4090 -80 4090 -340 {lab=vdd}
N 4110 -80 4110 -120 {lab=vss}
N 4130 -80 4130 -240 {lab=vtail}
N 4150 -80 4150 -220 {lab=vtailp}
N 4170 -80 4170 -320 {lab=ring_en}
N 4190 -80 4190 -280 {lab=ring_enb}
N 4210 -80 4210 -260 {lab=ring_rstb}
N 4230 -80 4230 -120 {lab=vss}
N 4250 -80 4250 -200 {lab=band0}
N 4270 -80 4270 -180 {lab=band1}
N 4290 -80 4290 -160 {lab=band2}
N 4310 -80 4310 -140 {lab=band3}
N 4360 0 4400 0 {lab=ph6}
N 4400 0 4400 240 {lab=ph6}
N 4040 -20 4000 -20 {lab=ph5}
N 4000 -20 4000 220 {lab=ph5}
N 4040 20 4020 20 {lab=ph3}
N 4020 20 4020 180 {lab=ph3}
N 4790 -80 4790 -340 {lab=vdd}
N 4810 -80 4810 -120 {lab=vss}
N 4830 -80 4830 -240 {lab=vtail}
N 4850 -80 4850 -220 {lab=vtailp}
N 4870 -80 4870 -320 {lab=ring_en}
N 4890 -80 4890 -280 {lab=ring_enb}
N 4910 -80 4910 -340 {lab=vdd}
N 4930 -80 4930 -300 {lab=ring_rst}
N 4950 -80 4950 -200 {lab=band0}
N 4970 -80 4970 -180 {lab=band1}
N 4990 -80 4990 -160 {lab=band2}
N 5010 -80 5010 -140 {lab=band3}
N 5060 0 5100 0 {lab=ph7}
N 5100 0 5100 260 {lab=ph7}
N 4740 -20 4700 -20 {lab=ph6}
N 4700 -20 4700 240 {lab=ph6}
N 4740 20 4720 20 {lab=ph4}
N 4720 20 4720 200 {lab=ph4}
N 5490 -80 5490 -340 {lab=vdd}
N 5510 -80 5510 -120 {lab=vss}
N 5530 -80 5530 -240 {lab=vtail}
N 5550 -80 5550 -220 {lab=vtailp}
N 5570 -80 5570 -320 {lab=ring_en}
N 5590 -80 5590 -280 {lab=ring_enb}
N 5610 -80 5610 -260 {lab=ring_rstb}
N 5630 -80 5630 -120 {lab=vss}
N 5650 -80 5650 -200 {lab=band0}
N 5670 -80 5670 -180 {lab=band1}
N 5690 -80 5690 -160 {lab=band2}
N 5710 -80 5710 -140 {lab=band3}
N 5760 0 5800 0 {lab=ph8}
N 5800 0 5800 280 {lab=ph8}
N 5440 -20 5400 -20 {lab=ph7}
N 5400 -20 5400 260 {lab=ph7}
N 5440 20 5420 20 {lab=ph5}
N 5420 20 5420 220 {lab=ph5}
N -900 -315 -900 -340 {lab=vdd}
N -900 -145 -900 -120 {lab=vss}
N -900 -285 -870 -285 {lab=vdd}
N -870 -285 -870 -340 {lab=vdd}
N -900 -175 -870 -175 {lab=vss}
N -870 -175 -870 -120 {lab=vss}
N -700 -315 -700 -340 {lab=vdd}
N -700 -145 -700 -120 {lab=vss}
N -700 -285 -670 -285 {lab=vdd}
N -670 -285 -670 -340 {lab=vdd}
N -700 -175 -670 -175 {lab=vss}
N -670 -175 -670 -120 {lab=vss}
N -980 -320 -980 -230 {lab=ring_en}
N -980 -230 -940 -230 {lab=ring_en}
N -900 -230 -860 -230 {lab=ring_enb}
N -860 -230 -860 -280 {lab=ring_enb}
N -780 -300 -780 -230 {lab=ring_rst}
N -780 -230 -740 -230 {lab=ring_rst}
N -700 -230 -660 -230 {lab=ring_rstb}
N -660 -230 -660 -260 {lab=ring_rstb}
N -980 -320 -980 -480 {lab=ring_en}
N -780 -300 -780 -480 {lab=ring_rst}
N -400 -240 -70 -240 {lab=vtail}
N -400 -220 -50 -220 {lab=vtailp}
N -980 -320 -30 -320 {lab=ring_en}
N -90 -120 30 -120 {lab=vss}
N -400 -200 50 -200 {lab=band0}
N -400 -180 70 -180 {lab=band1}
N -400 -160 90 -160 {lab=band2}
N -400 -140 110 -140 {lab=band3}
N -110 -340 590 -340 {lab=vdd}
N 30 -120 610 -120 {lab=vss}
N -70 -240 630 -240 {lab=vtail}
N -50 -220 650 -220 {lab=vtailp}
N -30 -320 670 -320 {lab=ring_en}
N -10 -280 690 -280 {lab=ring_enb}
N 590 -340 710 -340 {lab=vdd}
N -780 -300 730 -300 {lab=ring_rst}
N 50 -200 750 -200 {lab=band0}
N 70 -180 770 -180 {lab=band1}
N 90 -160 790 -160 {lab=band2}
N 110 -140 810 -140 {lab=band3}
N 200 120 500 120 {lab=ph0}
N 710 -340 1290 -340 {lab=vdd}
N 610 -120 1310 -120 {lab=vss}
N 630 -240 1330 -240 {lab=vtail}
N 650 -220 1350 -220 {lab=vtailp}
N 670 -320 1370 -320 {lab=ring_en}
N 690 -280 1390 -280 {lab=ring_enb}
N 10 -260 1410 -260 {lab=ring_rstb}
N 1310 -120 1430 -120 {lab=vss}
N 750 -200 1450 -200 {lab=band0}
N 770 -180 1470 -180 {lab=band1}
N 790 -160 1490 -160 {lab=band2}
N 810 -140 1510 -140 {lab=band3}
N 900 140 1200 140 {lab=ph1}
N -200 280 1220 280 {lab=ph8}
N 1290 -340 1990 -340 {lab=vdd}
N 1430 -120 2010 -120 {lab=vss}
N 1330 -240 2030 -240 {lab=vtail}
N 1350 -220 2050 -220 {lab=vtailp}
N 1370 -320 2070 -320 {lab=ring_en}
N 1390 -280 2090 -280 {lab=ring_enb}
N 1990 -340 2110 -340 {lab=vdd}
N 730 -300 2130 -300 {lab=ring_rst}
N 1450 -200 2150 -200 {lab=band0}
N 1470 -180 2170 -180 {lab=band1}
N 1490 -160 2190 -160 {lab=band2}
N 1510 -140 2210 -140 {lab=band3}
N 1600 160 1900 160 {lab=ph2}
N 500 120 1920 120 {lab=ph0}
N 1920 120 5900 120 {lab=ph0}
N 2110 -340 2690 -340 {lab=vdd}
N 2010 -120 2710 -120 {lab=vss}
N 2030 -240 2730 -240 {lab=vtail}
N 2050 -220 2750 -220 {lab=vtailp}
N 2070 -320 2770 -320 {lab=ring_en}
N 2090 -280 2790 -280 {lab=ring_enb}
N 1410 -260 2810 -260 {lab=ring_rstb}
N 2710 -120 2830 -120 {lab=vss}
N 2150 -200 2850 -200 {lab=band0}
N 2170 -180 2870 -180 {lab=band1}
N 2190 -160 2890 -160 {lab=band2}
N 2210 -140 2910 -140 {lab=band3}
N 2300 180 2600 180 {lab=ph3}
N 1200 140 2620 140 {lab=ph1}
N 2620 140 5900 140 {lab=ph1}
N 2690 -340 3390 -340 {lab=vdd}
N 2830 -120 3410 -120 {lab=vss}
N 2730 -240 3430 -240 {lab=vtail}
N 2750 -220 3450 -220 {lab=vtailp}
N 2770 -320 3470 -320 {lab=ring_en}
N 2790 -280 3490 -280 {lab=ring_enb}
N 3390 -340 3510 -340 {lab=vdd}
N 2130 -300 3530 -300 {lab=ring_rst}
N 2850 -200 3550 -200 {lab=band0}
N 2870 -180 3570 -180 {lab=band1}
N 2890 -160 3590 -160 {lab=band2}
N 2910 -140 3610 -140 {lab=band3}
N 3000 200 3300 200 {lab=ph4}
N 1900 160 3320 160 {lab=ph2}
N 3320 160 5900 160 {lab=ph2}
N 3510 -340 4090 -340 {lab=vdd}
N 3410 -120 4110 -120 {lab=vss}
N 3430 -240 4130 -240 {lab=vtail}
N 3450 -220 4150 -220 {lab=vtailp}
N 3470 -320 4170 -320 {lab=ring_en}
N 3490 -280 4190 -280 {lab=ring_enb}
N 2810 -260 4210 -260 {lab=ring_rstb}
N 4110 -120 4230 -120 {lab=vss}
N 3550 -200 4250 -200 {lab=band0}
N 3570 -180 4270 -180 {lab=band1}
N 3590 -160 4290 -160 {lab=band2}
N 3610 -140 4310 -140 {lab=band3}
N -180 240 4400 240 {lab=ph6}
N 3700 220 4000 220 {lab=ph5}
N 2600 180 4020 180 {lab=ph3}
N 4020 180 5900 180 {lab=ph3}
N 4090 -340 4790 -340 {lab=vdd}
N 4230 -120 4810 -120 {lab=vss}
N 4130 -240 4830 -240 {lab=vtail}
N 4150 -220 4850 -220 {lab=vtailp}
N 4170 -320 4870 -320 {lab=ring_en}
N 4190 -280 4890 -280 {lab=ring_enb}
N 4790 -340 4910 -340 {lab=vdd}
N 3530 -300 4930 -300 {lab=ring_rst}
N 4930 -300 5730 -300 {lab=ring_rst}
N 4250 -200 4950 -200 {lab=band0}
N 4270 -180 4970 -180 {lab=band1}
N 4290 -160 4990 -160 {lab=band2}
N 4310 -140 5010 -140 {lab=band3}
N 520 260 5100 260 {lab=ph7}
N 4400 240 4700 240 {lab=ph6}
N 4700 240 5900 240 {lab=ph6}
N 3300 200 4720 200 {lab=ph4}
N 4720 200 5900 200 {lab=ph4}
N 4910 -340 5490 -340 {lab=vdd}
N 5490 -340 5730 -340 {lab=vdd}
N 4810 -120 5510 -120 {lab=vss}
N 4830 -240 5530 -240 {lab=vtail}
N 5530 -240 5730 -240 {lab=vtail}
N 4850 -220 5550 -220 {lab=vtailp}
N 5550 -220 5730 -220 {lab=vtailp}
N 4870 -320 5570 -320 {lab=ring_en}
N 5570 -320 5730 -320 {lab=ring_en}
N 4890 -280 5590 -280 {lab=ring_enb}
N 5590 -280 5730 -280 {lab=ring_enb}
N 4210 -260 5610 -260 {lab=ring_rstb}
N 5610 -260 5730 -260 {lab=ring_rstb}
N 5510 -120 5630 -120 {lab=vss}
N 5630 -120 5730 -120 {lab=vss}
N 4950 -200 5650 -200 {lab=band0}
N 5650 -200 5730 -200 {lab=band0}
N 4970 -180 5670 -180 {lab=band1}
N 5670 -180 5730 -180 {lab=band1}
N 4990 -160 5690 -160 {lab=band2}
N 5690 -160 5730 -160 {lab=band2}
N 5010 -140 5710 -140 {lab=band3}
N 5710 -140 5730 -140 {lab=band3}
N 1220 280 5800 280 {lab=ph8}
N 5800 280 5900 280 {lab=ph8}
N 5100 260 5400 260 {lab=ph7}
N 5400 260 5900 260 {lab=ph7}
N 4000 220 5420 220 {lab=ph5}
N 5420 220 5900 220 {lab=ph5}
N -1000 -340 -900 -340 {lab=vdd}
N -1000 -120 -900 -120 {lab=vss}
N -900 -340 -870 -340 {lab=vdd}
N -900 -120 -870 -120 {lab=vss}
N -870 -340 -700 -340 {lab=vdd}
N -870 -120 -700 -120 {lab=vss}
N -700 -340 -670 -340 {lab=vdd}
N -670 -340 -110 -340 {lab=vdd}
N -700 -120 -670 -120 {lab=vss}
N -670 -120 -90 -120 {lab=vss}
N -940 -285 -940 -230 {lab=ring_en}
N -940 -230 -940 -175 {lab=ring_en}
N -900 -255 -900 -230 {lab=ring_enb}
N -900 -230 -900 -205 {lab=ring_enb}
N -740 -285 -740 -230 {lab=ring_rst}
N -740 -230 -740 -175 {lab=ring_rst}
N -700 -255 -700 -230 {lab=ring_rstb}
N -700 -230 -700 -205 {lab=ring_rstb}
N -860 -280 -800 -280 {lab=ring_enb}
N -800 -280 -10 -280 {lab=ring_enb}
N -660 -260 -600 -260 {lab=ring_rstb}
N -600 -260 10 -260 {lab=ring_rstb}
C {design/ring_stage.sym} 0 0 0 0 {name=x0}
C {design/ring_stage.sym} 700 0 0 0 {name=x1}
C {design/ring_stage.sym} 1400 0 0 0 {name=x2}
C {design/ring_stage.sym} 2100 0 0 0 {name=x3}
C {design/ring_stage.sym} 2800 0 0 0 {name=x4}
C {design/ring_stage.sym} 3500 0 0 0 {name=x5}
C {design/ring_stage.sym} 4200 0 0 0 {name=x6}
C {design/ring_stage.sym} 4900 0 0 0 {name=x7}
C {design/ring_stage.sym} 5600 0 0 0 {name=x8}
C {sky130_fd_pr/pfet_01v8.sym} -920 -285 0 0 {name=MENP
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -920 -175 0 0 {name=MENN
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
C {sky130_fd_pr/pfet_01v8.sym} -720 -285 0 0 {name=MRSP
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} -720 -175 0 0 {name=MRSN
W=0.5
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
C {lab_wire.sym} -800 -280 0 0 {name=l13 lab=ring_enb}
C {lab_wire.sym} -600 -260 0 0 {name=l14 lab=ring_rstb}
C {iopin.sym} -1000 -340 0 0 {name=p0 lab=vdd}
C {iopin.sym} -1000 -120 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vtail}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vtailp}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=band0}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=band1}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=band2}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=band3}
C {iopin.sym} -980 -480 0 0 {name=p8 lab=ring_en}
C {iopin.sym} -780 -480 0 0 {name=p9 lab=ring_rst}
C {iopin.sym} 5900 120 0 0 {name=p10 lab=ph0}
C {iopin.sym} 5900 140 0 0 {name=p11 lab=ph1}
C {iopin.sym} 5900 160 0 0 {name=p12 lab=ph2}
C {iopin.sym} 5900 180 0 0 {name=p13 lab=ph3}
C {iopin.sym} 5900 200 0 0 {name=p14 lab=ph4}
C {iopin.sym} 5900 220 0 0 {name=p15 lab=ph5}
C {iopin.sym} 5900 240 0 0 {name=p16 lab=ph6}
C {iopin.sym} 5900 260 0 0 {name=p17 lab=ph7}
C {iopin.sym} 5900 280 0 0 {name=p18 lab=ph8}
T {ring_en complement for the PMOS switches} -1000 -420 0 0 0.2 0.2 {layer=8}
T {ring_rst complement} -1000 -400 0 0 0.2 0.2 {layer=8}
T {stage k: in1 = ph(k-1), in3 = ph(k-3), out = phk, nine phases modulo 9} 0 -520 0 0 0.3 0.3 {}
T {reset pulls the even phases high and the odd phases low} 0 -490 0 0 0.3 0.3 {}
