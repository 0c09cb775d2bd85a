* ---------------------------------------------------------------------------
* pfd.spice   tri-state phase detector with missing-reference flag and cut
* ---------------------------------------------------------------------------
* Single-phase dynamic state stages, reset through o21ai and a wide inverter
.subckt pfd vdd vss ref_clk fb fb_mid miss_arm up upb dn dnb miss cut
XMUI rcb  ref_clk vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1             $ input inverter, threshold near mid supply
XMUJ rcb  ref_clk vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1             $ input inverter
XMUK rc   rcb     vdd vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1             $ sharp clock for the state stage
XMUL rc   rcb     vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1             $ sharp clock for the state stage
XMUP nu   rc      vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1             $ precharge while ref_clk low
XMUR nu   rst     vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ reset, outdrives the precharge
XMUH qub  nu      vdd vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1             $ clears the up state
XMUE qub  nu      xu  vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ evaluate, wide for low offset
XMUC xu   rc      vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ ref_clk edge sets up
XMUO up   qub     vdd vdd pfet_01v8 W=8 L=0.15 nf=2 mult=1             $ up driver
XMUN up   qub     vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ up driver
XMUB upb  up      vdd vdd pfet_01v8 W=6 L=0.15 nf=2 mult=1             $ upb driver
XMUA upb  up      vss vss nfet_01v8 W=3 L=0.15 nf=1 mult=1             $ upb driver
XMDI fcb  fb      vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1             $ input inverter, threshold near mid supply
XMDJ fcb  fb      vss vss nfet_01v8 W=1 L=0.15 nf=1 mult=1             $ input inverter
XMDK fc   fcb     vdd vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1             $ sharp clock for the state stage
XMDL fc   fcb     vss vss nfet_01v8 W=2 L=0.15 nf=1 mult=1             $ sharp clock for the state stage
XMDP nd   fc      vdd vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1             $ precharge while fb low
XMDR nd   rst     vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ reset, outdrives the precharge
XMDH qdb  nd      vdd vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1             $ clears the dn state
XMDE qdb  nd      xd  vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ evaluate, wide for low offset
XMDC xd   fc      vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ fb edge sets dn
XMDO dn   qdb     vdd vdd pfet_01v8 W=8 L=0.15 nf=2 mult=1             $ dn driver
XMDN dn   qdb     vss vss nfet_01v8 W=4 L=0.15 nf=1 mult=1             $ dn driver
XMDB dnb  dn      vdd vdd pfet_01v8 W=6 L=0.15 nf=2 mult=1             $ dnb driver
XMDA dnb  dn      vss vss nfet_01v8 W=3 L=0.15 nf=1 mult=1             $ dnb driver
XURQ up miss dn vss vss vdd vdd rstb sky130_fd_sc_hd__o21ai_2            $ reset on up and dn, or on dn with miss
XURH fb_mid miss vss vss vdd vdd holdb sky130_fd_sc_hd__nand2b_1         $ miss in the first half of the fb period
XURA rstb holdb vss vss vdd vdd rsa sky130_fd_sc_hd__nand2_1             $ reset delay, and reset held while holdb is low
XURB rsa vss vss vdd vdd rsc sky130_fd_sc_hd__inv_1                      $ reset delay
XURI rsc vss vss vdd vdd rst sky130_fd_sc_hd__inv_4                      $ reset driver
XUMA dn vss missb vss vss vdd vdd md3 sky130_fd_sc_hd__o21ai_2           $ copy of the reset gate, no clock while miss is set
XUMJ md3 vss vss vdd vdd md4 sky130_fd_sc_hd__inv_1                      $ restores polarity
XUMK md4 vss vss vdd vdd md5 sky130_fd_sc_hd__clkdlybuf4s50_1            $ sample delay
XUMN md5 vss vss vdd vdd md8 sky130_fd_sc_hd__clkdlybuf4s25_1            $ sample past the window's larger side plus 0.3 ns and a 1 % step's peak lead
XUMF md8 dn mrb vss vss vdd vdd miss missb sky130_fd_sc_hd__dfrbp_1      $ dn still high late means a missing reference edge
XUCD md4 vss vss vdd vdd cdl sky130_fd_sc_hd__clkdlybuf4s25_1            $ early tap, beyond the window's larger side, short enough that a lone missing edge keeps lock
XUCA cdl upb miss_arm miss vss vss vdd vdd cut sky130_fd_sc_hd__a31o_1     $ pump off from the tap until a reference edge and while miss is set, one gate to drive
XUAI miss_arm vss vss vdd vdd armb sky130_fd_sc_hd__inv_1                $ arm
XURE ref_clk vss vss vdd vdd refb sky130_fd_sc_hd__inv_1                 $ reference edge pulse
XURF refb vss vss vdd vdd refdc sky130_fd_sc_hd__clkdlybuf4s50_1         $ clear pulse
XURG refdc vss vss vdd vdd refdb sky130_fd_sc_hd__clkdlybuf4s50_1        $ clear pulse spans the sample when the reference edge came first
XUMR ref_clk refdb armb vss vss vdd vdd mrb sky130_fd_sc_hd__a21oi_1     $ miss cleared by a reference edge, held clear while disarmed
CW1  up vss 3f                                                          $ route to pump and window
CW2  dn vss 3f                                                          $ route to pump and window
CW3  upb vss 2f                                                         $ route to pump
CW4  dnb vss 2f                                                         $ route to pump
CW5  rst vss 2f                                                         $ reset route
XMUD vss rcb vss vss nfet_01v8 W=1.4 L=0.5 nf=1 mult=1             $ gate load slows the reference side by about 25 ps at ss_hot, centring the static phase error
.ends
