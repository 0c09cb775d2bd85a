* ---------------------------------------------------------------------------
* cp.spice   cascoded current-steering charge pump
* ---------------------------------------------------------------------------
* Unit current vdd/6 over res_high_po, Icp = 5 uA x (code + 1), dump node held at vctrl
.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en miss vc_preset vctrl
XRD1 vdd   div1  vss res_high_po_0p35 L=125                               $ vdd/6 divider, leaves the set transistor headroom under the cascodes
XRD2 div1  vfrac vss res_high_po_0p35 L=125                               $ vdd/6 divider
XRD3 vfrac vss   vss res_high_po_0p35 L=50                                $ vdd/6 divider
XRBT vdd   btail vss res_high_po_0p35 L=55                                $ bias amplifier tail, needs no start-up
XMB1 bd1  vfrac btail vdd pfet_01v8 W=8 L=2 nf=1 mult=1                   $ bias amplifier input
XMB2 bout xset  btail vdd pfet_01v8 W=8 L=2 nf=1 mult=1                   $ bias amplifier input
XMB3 bd1  bd1   vss   vss nfet_01v8 W=2 L=4 nf=1 mult=1                   $ bias amplifier load
XMB4 bout bd1   vss   vss nfet_01v8 W=2 L=4 nf=1 mult=1                   $ bias amplifier load
XCB  bout vss cap_mim_m3_1 W=10 L=10 MF=1                                 $ bias loop compensation
XMSET vcp bout xset vss nfet_01v8 W=4 L=1 nf=1 mult=1                     $ forces vfrac onto the set resistor
XRSET xset vss vss res_high_po_1p41 L=126                                 $ 28 kohm, filter resistor type, 10 uA
XRCP pref vcp  vss res_high_po_0p35 L=33                                  $ cascode gate offset, sets mirror drain headroom
XMPR prx  pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=2                     $ PMOS reference, two units
XMPRC pref vcp prx vdd pfet_01v8 W=1.5 L=0.15 nf=1 mult=2                 $ reference cascode
XMPN pnx  pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=8                     $ 40 uA to the NMOS reference, area sets the up/dn match
XMPNC vcn vcp  pnx vdd pfet_01v8 W=1.5 L=0.15 nf=1 mult=8                 $ cascode
XRCN vcn  nref vss res_high_po_0p35 L=8.25                                  $ cascode gate offset
XMNRC nref vcn nrx vss nfet_01v8 W=0.8 L=0.15 nf=1 mult=8                 $ NMOS reference cascode
XMNR nrx  nref vss vss nfet_01v8 W=6 L=1 nf=1 mult=8                      $ NMOS reference, eight units, area sets the up/dn match
XMP0 pm   pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=1                     $ up unit always on
XMP1 pl1  pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=1                     $ up 5 uA
XMP2 pl2  pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=2                     $ up 10 uA
XMP3 pl3  pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=4                     $ up 20 uA
XMP4 pl4  pref vdd vdd pfet_01v8 W=16 L=1 nf=1 mult=8                     $ up 40 uA
XMQ1 pm   icpb0 pl1 vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1                  $ code switch
XMQ2 pm   icpb1 pl2 vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1                  $ code switch
XMQ3 pm   icpb2 pl3 vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1                  $ code switch
XMQ4 pm   icpb3 pl4 vdd pfet_01v8 W=8 L=0.15 nf=1 mult=1                  $ code switch
XMPC sp   vcp  pm  vdd pfet_01v8 W=1.5 L=0.15 nf=1 mult=8                 $ up cascode keeps the switch node light
XMN0 nm   nref vss vss nfet_01v8 W=6 L=1 nf=1 mult=1                      $ dn unit always on
XMN1 nl1  nref vss vss nfet_01v8 W=6 L=1 nf=1 mult=1                      $ dn 5 uA
XMN2 nl2  nref vss vss nfet_01v8 W=6 L=1 nf=1 mult=2                      $ dn 10 uA
XMN3 nl3  nref vss vss nfet_01v8 W=6 L=1 nf=1 mult=4                      $ dn 20 uA
XMN4 nl4  nref vss vss nfet_01v8 W=6 L=1 nf=1 mult=8                      $ dn 40 uA
XMR1 nm   icp0 nl1 vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1                 $ code switch
XMR2 nm   icp1 nl2 vss nfet_01v8 W=1 L=0.15 nf=1 mult=1                   $ code switch
XMR3 nm   icp2 nl3 vss nfet_01v8 W=2 L=0.15 nf=1 mult=1                   $ code switch
XMR4 nm   icp3 nl4 vss nfet_01v8 W=4 L=0.15 nf=1 mult=1                   $ code switch
XMNC sn   vcn  nm  vss nfet_01v8 W=0.8 L=0.15 nf=1 mult=8                 $ dn cascode keeps the switch node light
XUC0 icp0 vss vss vdd vdd icpb0 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC1 icp1 vss vss vdd vdd icpb1 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC2 icp2 vss vss vdd vdd icpb2 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC3 icp3 vss vss vdd vdd icpb3 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUEI pump_en vss vss vdd vdd penb sky130_fd_sc_hd__inv_1                  $ enable
XUEN miss penb vss vss vdd vdd en sky130_fd_sc_hd__nor2_1                 $ pump off on miss or disable
XUEB en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1                        $ enable complement
XUGA upb enb vss vss vdd vdd ua sky130_fd_sc_hd__nor2_1                   $ up request
XUGB up en vss vss vdd vdd ub sky130_fd_sc_hd__nand2_1                    $ up request complement
XULU ua upg vss vss vdd vdd upgb sky130_fd_sc_hd__nand2_2                 $ up latch, both PMOS switches open before either closes
XULV ub upgb vss vss vdd vdd upg sky130_fd_sc_hd__nand2_2                 $ up latch
XUGE dn en vss vss vdd vdd de sky130_fd_sc_hd__and2_1                     $ dn request, delay matched to the up pair
XUGC dn en vss vss vdd vdd dc sky130_fd_sc_hd__nand2_1                    $ dn request complement
XULD dc dngb vss vss vdd vdd dng sky130_fd_sc_hd__nor2_2                  $ dn latch, both NMOS switches open before either closes
XULE de dng vss vss vdd vdd dngb sky130_fd_sc_hd__nor2_2                  $ dn latch
XMSU vctrl upgb sp vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1                   $ up to vctrl, small for little channel charge
XMSV vdump upg  sp vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1                   $ up to dump
XMSD vctrl dng  sn vss nfet_01v8 W=1 L=0.15 nf=1 mult=1                   $ dn from vctrl
XMSE vdump dngb sn vss nfet_01v8 W=1 L=0.15 nf=1 mult=1                   $ dn from dump
XMAT atail nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=4                     $ dump buffer NMOS pair tail
XMA1 a1    vctrl atail vss nfet_01v8_lvt W=10 L=0.5 nf=2 mult=1           $ lvt pair keeps gain down to the bottom of the window
XMA2 vdump vdump atail vss nfet_01v8_lvt W=10 L=0.5 nf=2 mult=1           $ NMOS pair, unity feedback
XMA3 a1    a1    vdd vdd pfet_01v8_lvt W=8 L=1 nf=1 mult=1                $ lvt load keeps the pair saturated at the top of the window
XMA4 vdump a1    vdd vdd pfet_01v8_lvt W=8 L=1 nf=1 mult=1                $ NMOS pair load
XCD  vdump vss cap_mim_m3_1 W=22 L=22 MF=1                                $ 1 pF holds dump through unmatched pulses
XUPI vc_preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1             $ preset complement
XRPA vdd   ptop  vss res_high_po_1p41 L=3.4                               $ preset level divider, about 0.45 kohm source
XRPB pbot  vss   vss res_high_po_1p41 L=2.6                               $ preset level divider
XMPE ptop  vc_preset pbot vss nfet_01v8 W=32 L=0.15 nf=8 mult=1           $ divider draws current only during preset
XMTN vctrl vc_preset ptop vss nfet_01v8 W=16 L=0.15 nf=4 mult=1           $ preset switch
XMTP vctrl presetb   ptop vdd pfet_01v8 W=32 L=0.15 nf=8 mult=1           $ preset switch
CW1  vctrl vss 5f                                                         $ pump output route
CW2  sp vss 2f                                                            $ source node
CW3  sn vss 2f                                                            $ sink node
CW4  pm vss 5f                                                            $ mirror drains
CW5  nm vss 5f                                                            $ mirror drains
.ends
