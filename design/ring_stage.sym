v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* ring_stage.sym   symbol of one ring stage
* -----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -60 140 -60 {}
L 4 140 -60 140 60 {}
L 4 140 60 -140 60 {}
L 4 -140 60 -140 -60 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=vdd dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=vss dir=inout}
B 5 -72.5 -82.5 -67.5 -77.5 {name=vtail dir=in}
B 5 -52.5 -82.5 -47.5 -77.5 {name=vtailp dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=ring_en dir=in}
B 5 -12.5 -82.5 -7.5 -77.5 {name=ring_enb dir=in}
B 5 7.5 -82.5 12.5 -77.5 {name=rstp dir=in}
B 5 27.5 -82.5 32.5 -77.5 {name=rstn dir=in}
B 5 47.5 -82.5 52.5 -77.5 {name=band0 dir=in}
B 5 67.5 -82.5 72.5 -77.5 {name=band1 dir=in}
B 5 87.5 -82.5 92.5 -77.5 {name=band2 dir=in}
B 5 107.5 -82.5 112.5 -77.5 {name=band3 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=in1 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=in3 dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
L 4 -110 -80 -110 -60 {}
T {vdd} -106 -56 3 1 0.12 0.12 {}
L 4 -90 -80 -90 -60 {}
T {vss} -86 -56 3 1 0.12 0.12 {}
L 4 -70 -80 -70 -60 {}
T {vtail} -66 -56 3 1 0.12 0.12 {}
L 4 -50 -80 -50 -60 {}
T {vtailp} -46 -56 3 1 0.12 0.12 {}
L 4 -30 -80 -30 -60 {}
T {ring_en} -26 -56 3 1 0.12 0.12 {}
L 4 -10 -80 -10 -60 {}
T {ring_enb} -6 -56 3 1 0.12 0.12 {}
L 4 10 -80 10 -60 {}
T {rstp} 14 -56 3 1 0.12 0.12 {}
L 4 30 -80 30 -60 {}
T {rstn} 34 -56 3 1 0.12 0.12 {}
L 4 50 -80 50 -60 {}
T {band0} 54 -56 3 1 0.12 0.12 {}
L 4 70 -80 70 -60 {}
T {band1} 74 -56 3 1 0.12 0.12 {}
L 4 90 -80 90 -60 {}
T {band2} 94 -56 3 1 0.12 0.12 {}
L 4 110 -80 110 -60 {}
T {band3} 114 -56 3 1 0.12 0.12 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 140 0 160 0 {}
T {in1} -135 -26 0 0 0.15 0.15 {}
T {in3} -135 14 0 0 0.15 0.15 {}
T {out} 135 -6 0 1 0.15 0.15 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} 145 -80 0 0 0.2 0.2 {}
