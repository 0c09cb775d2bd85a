* -----------------------------------------------------------------------------
* div.spice   TSPC 2/3 prescaler, divide-by-P counter, retimed fb
* -----------------------------------------------------------------------------
.subckt div vdd vss vco_div ratio0 ratio1 ratio2 ratio3 ratio4 fb fb_mid

* prescaler flop 1, next q1 = nor(q1, q2 and sw)
XMP11 p1a e1 vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ series pair with clock, 1.5x the NMOS
XMP12 x1 vco_div p1a vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ latch transparent on clock low
XMN13 x1 e1 vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ single device, small load on e1
XMP14 y1 vco_div vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ precharge, kept small against the output glitch
XMN15 y1 x1 n1a vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ stacked evaluate pair
XMN16 n1a vco_div vss vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ stacked evaluate pair
XMP17 q1 y1 vdd vdd pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ drives q1b, flop 2 and the counter clock
XMN18 q1 vco_div n1b vss nfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ stacked pull-down, clock at the output
XMN19 n1b y1 vss vss nfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ stacked pull-down

* prescaler flop 2, q2b = not q1 one cycle late
XMP21 p2a q1 vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ as flop 1
XMP22 x2 vco_div p2a vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ as flop 1
XMN23 x2 q1 vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ as flop 1
XMP24 y2 vco_div vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ as flop 1
XMN25 y2 x2 n2a vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ as flop 1
XMN26 n2a vco_div vss vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ as flop 1
XMP27 q2b y2 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ one gate load
XMN28 q2b vco_div n2b vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ one gate load
XMN29 n2b y2 vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ one gate load

* q1b and counter clock
XMP31 q1b q1 vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ drives the gate and the clock inverter
XMN32 q1b q1 vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ drives the gate and the clock inverter
XMP33 pck q1b vdd vdd pfet_01v8 W=2.52 L=0.15 nf=2 mult=1 $ five counter clock pins and their wire
XMN34 pck q1b vss vss nfet_01v8 W=1.26 L=0.15 nf=2 mult=1 $ five counter clock pins and their wire

* e1 = not(q1b and (q2b or swb))
XMP41 e1 q1b vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ single pull-up on the fast path
XMP42 p4a q2b vdd vdd pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ series pair
XMP43 e1 swb p4a vdd pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 $ series pair
XMN44 e1 q1b n4a vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ series with the parallel pair
XMN45 n4a q2b vss vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ parallel pair
XMN46 n4a swb vss vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ parallel pair

* retime data, dr = not(tcb or e1)
XMP51 p5a tcb vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ series pair, 2x the NMOS
XMP52 dr e1 p5a vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ series pair, 2x the NMOS
XMN53 dr tcb vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ parallel pull-down
XMN54 dr e1 vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ parallel pull-down

* retime flop, fbb = not dr
XMP61 p6a dr vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ as flop 1
XMP62 x6 vco_div p6a vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ as flop 1
XMN63 x6 dr vss vss nfet_01v8 W=0.64 L=0.15 nf=1 mult=1 $ as flop 1
XMP64 y6 vco_div vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ as flop 1
XMN65 y6 x6 n6a vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ as flop 1
XMN66 n6a vco_div vss vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ as flop 1
XMP67 fbb y6 vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 mult=1 $ drives the output inverter
XMN68 fbb vco_div n6b vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ drives the output inverter
XMN69 n6b y6 vss vss nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 $ drives the output inverter

* output driver
XMP71 fb fbb vdd vdd pfet_01v8 W=2.52 L=0.15 nf=2 mult=1 $ detector clock pin and route, edge near 50 ps
XMN72 fb fbb vss vss nfet_01v8 W=1.26 L=0.15 nf=2 mult=1 $ detector clock pin and route, edge near 50 ps

* divide-by-P down counter on pck, P = ratio[3:1], 0 counts as 8
XUS0 pck n0 vss vss vdd vdd s0 s0b sky130_fd_sc_hd__dfxbp_1 $ count bit 0, its complement is the decrement
XUS1 pck n1 vss vss vdd vdd s1 sky130_fd_sc_hd__dfxtp_1 $ count bit 1
XUS2 pck n2 vss vss vdd vdd s2 sky130_fd_sc_hd__dfxtp_1 $ count bit 2
XUTC pck tcn vss vss vdd vdd tc tcb sky130_fd_sc_hd__dfxbp_1 $ terminal count, registered so the selects see a flop
XUD1 s1 s0 vss vss vdd vdd d1 sky130_fd_sc_hd__xnor2_1 $ decrement bit 1
XUZ0 s1 s0 vss vss vdd vdd z1 sky130_fd_sc_hd__nor2_1 $ low bits zero
XUD2 s2 z1 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1 $ decrement bit 2
XUM0 s0b ratio1 tc vss vss vdd vdd n0 sky130_fd_sc_hd__mux2_1 $ reload on terminal count
XUM1 d1 ratio2 tc vss vss vdd vdd n1 sky130_fd_sc_hd__mux2_1 $ reload on terminal count
XUM2 d2 ratio3 tc vss vss vdd vdd n2 sky130_fd_sc_hd__mux2_1 $ reload on terminal count
XUTN s2 s0 s1 vss vss vdd vdd tcn sky130_fd_sc_hd__nor3b_1 $ next state is 1
XUSW ratio0 tc vss vss vdd vdd swb sky130_fd_sc_hd__nand2_1 $ odd ratio swallows one clock in the terminal cycle

* fb_mid, from about half the count until the fb edge
XUH0 ratio0 ratio1 vss vss vdd vdd hab sky130_fd_sc_hd__and2b_1 $ ratio 10 sets at count 4, ratio 11 at count 3
XUH1 ratio2 hab vss vss vdd vdd hy sky130_fd_sc_hd__or2_1 $ ratios 10, 12 and 13 set at count 4
XUH5 ratio3 ratio2 ratio1 ratio4 vss vss vdd vdd hv sky130_fd_sc_hd__a31o_1 $ ratios 14 to 16 set at count 5
XUH2 s0b hy hv vss vss vdd vdd hu sky130_fd_sc_hd__a21o_1 $ count 4 or 5 as the ratio sets
XUH3 s1 hu vss vss vdd vdd ht sky130_fd_sc_hd__nor2b_1 $ counts 4 and 5
XUH4 s1 ht s2 vss vss vdd vdd hd sky130_fd_sc_hd__mux2_1 $ counts 2 and 3 always, count 1 clears it at the reload
XUHM pck hd vss vss vdd vdd hmid sky130_fd_sc_hd__dfxtp_1 $ registered, falls one flop delay after the reload
XUHO hmid fbb vss vss vdd vdd fb_mid sky130_fd_sc_hd__and2_1 $ falls with the fb edge, hmid is low before fb falls

* wire loads
CWCK vco_div vss 4f
CWQ1 q1 vss 2f
CWQ2 q2b vss 1f
CWQB q1b vss 1f
CWE1 e1 vss 2f
CWPC pck vss 4f
CWTC tc vss 2f
CWTB tcb vss 2f
CWSW swb vss 2f
CWDR dr vss 1f
CWFB fbb vss 1f
CWO fb vss 2f
CWHM hmid vss 1f
CWHF fb_mid vss 2f
.ends
