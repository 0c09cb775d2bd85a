* ---------------------------------------------------------------------------
* cp.spice   cascoded current-steering charge pump
* ---------------------------------------------------------------------------
* Unit current vdd/6 over res_high_po, Icp = 2.5 uA x (code + 1), dump node held at vctrl
.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 pump_en cut vc_preset vctrl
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
XMPR prs  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=4                     $ PMOS reference, four 2.5 uA units
XQPR prx  vss  prs vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1                   $ always-on copy of the code switch drop
XMPRC pref vcp prx vdd pfet_01v8 W=1.5 L=0.15 nf=1 mult=4                 $ reference cascode, one unit for 2.5 uA
XMPN pns  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=16                    $ 40 uA to the NMOS reference, area sets the up/dn match
XQPN pnx  vss  pns vdd pfet_01v8 W=8 L=0.15 nf=1 mult=1                   $ switch drop copy
XMPNC vcn vcp  pnx vdd pfet_01v8 W=1.5 L=0.15 nf=1 mult=16                $ cascode
XRCN vcn  nref vss res_high_po_0p35 L=10.25                               $ cascode gate offset
XMNRC nref vcn nrx vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=16               $ NMOS reference cascode, one unit for 2.5 uA
XQNR nrx  vdd  nrs vss nfet_01v8 W=8 L=0.15 nf=1 mult=1                   $ switch drop copy
XMNR nrs  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=16                    $ NMOS reference, sixteen 2.5 uA units, area sets the up/dn match
XMP0 pa0  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=1                     $ up unit always on, every mirror device is this unit
XMQ0 pm   vss   pa0 vdd pfet_01v8 W=0.5 L=0.15 nf=1 mult=1                $ always on, matches the code switches
XMP1 pa1  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=1                     $ up 2.5 uA
XMQ1 pm   icpb0 pa1 vdd pfet_01v8 W=0.5 L=0.15 nf=1 mult=1                $ code switch
XMP2 pa2  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=2                     $ up 5 uA
XMQ2 pm   icpb1 pa2 vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1                  $ code switch
XMP3 pa3  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=4                     $ up 10 uA
XMQ3 pm   icpb2 pa3 vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1                  $ code switch
XMP4 pa4  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=8                     $ up 20 uA
XMQ4 pm   icpb3 pa4 vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1                  $ code switch
XMP5 pa5  pref vdd vdd pfet_01v8 W=32 L=2 nf=1 mult=16                    $ up 40 uA
XMQ5 pm   icpb4 pa5 vdd pfet_01v8 W=8 L=0.15 nf=1 mult=1                  $ code switch
XMPC sp   vcp  pm  vdd pfet_01v8 W=1.5 L=0.15 nf=1 mult=8                 $ up cascode, the reference density at code 7
XMN0 na0  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=1                     $ dn unit always on, the reference's own unit because the kit's width bins differ by up to 10 %
XMR0 nm   vdd   na0 vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1                $ always on, matches the code switches
XMN1 na1  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=1                     $ dn 2.5 uA
XMR1 nm   icp0  na1 vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1                $ code switch
XMN2 na2  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=2                     $ dn 5 uA
XMR2 nm   icp1  na2 vss nfet_01v8 W=1 L=0.15 nf=1 mult=1                  $ code switch
XMN3 na3  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=4                     $ dn 10 uA
XMR3 nm   icp2  na3 vss nfet_01v8 W=2 L=0.15 nf=1 mult=1                  $ code switch
XMN4 na4  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=8                     $ dn 20 uA
XMR4 nm   icp3  na4 vss nfet_01v8 W=4 L=0.15 nf=1 mult=1                  $ code switch
XMN5 na5  nref vss vss nfet_01v8 W=12 L=2 nf=1 mult=16                    $ dn 40 uA
XMR5 nm   icp4  na5 vss nfet_01v8 W=8 L=0.15 nf=1 mult=1                  $ code switch
XMNC sn   vcn  nm  vss nfet_01v8 W=0.84 L=0.15 nf=1 mult=8                $ dn cascode, the reference density at code 7
XUC0 icp0 vss vss vdd vdd icpb0 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC1 icp1 vss vss vdd vdd icpb1 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC2 icp2 vss vss vdd vdd icpb2 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC3 icp3 vss vss vdd vdd icpb3 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC4 icp4 vss vss vdd vdd icpb4 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUEI pump_en vss vss vdd vdd penb sky130_fd_sc_hd__inv_1                  $ enable
XUEN cut penb vss vss vdd vdd en sky130_fd_sc_hd__nor2_1                  $ pump off on the detector's cut or disable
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
XMAT atail nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=8                     $ dump buffer NMOS pair tail
XMA1 a1    vctrl atail vss nfet_01v8_lvt W=10 L=0.5 nf=2 mult=1           $ lvt pair keeps gain down to the bottom of the window
XMA2 vdump vdump atail vss nfet_01v8_lvt W=10 L=0.5 nf=2 mult=1           $ NMOS pair, unity feedback
XMA3 a1    a1    vdd vdd pfet_01v8_lvt W=16 L=2 nf=1 mult=1               $ lvt load keeps the pair saturated at the top of the window
XMA4 vdump a1    vdd vdd pfet_01v8_lvt W=16 L=2 nf=1 mult=1               $ NMOS pair load
XCD  vdump vss cap_mim_m3_1 W=22 L=22 MF=1                                $ 1 pF holds dump through unmatched pulses
XRPA vdd   ptop  vss res_high_po_1p41 L=3.4                               $ preset level divider, about 0.45 kohm source
XRPB pbot  vss   vss res_high_po_1p41 L=2.6                               $ preset level divider
XMPE ptop  vc_preset pbot vss nfet_01v8 W=32 L=0.15 nf=8 mult=1           $ divider draws current only during preset
XMTN vctrl vc_preset ptop vss nfet_01v8 W=32 L=0.15 nf=8 mult=1           $ NMOS alone, off with its gate at least 0.45 V below both sides, no PMOS to leak at fast and hot
CW1  vctrl vss 5f                                                         $ pump output route
CW2  sp vss 2f                                                            $ source node
CW3  sn vss 2f                                                            $ sink node
CW4  pm vss 5f                                                            $ mirror drains
CW5  nm vss 5f                                                            $ mirror drains
.ends
