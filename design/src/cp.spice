* ---------------------------------------------------------------------------
* cp.spice   current-steering charge pump with dump buffer
* ---------------------------------------------------------------------------
* Unit current vdd/3 over res_high_po, Icp = 5 uA x (code + 1), dump node held at vctrl
.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en miss vc_preset vctrl
XRD1 vdd   div1  vss res_high_po_0p35 L=50                                $ vdd/3 divider, three equal units
XRD2 div1  vfrac vss res_high_po_0p35 L=50                                $ vdd/3 divider
XRD3 vfrac vss   vss res_high_po_0p35 L=50                                $ vdd/3 divider
XRBT vdd   btail vss res_high_po_0p35 L=55                                $ bias amplifier tail, needs no start-up
XMB1 bd1  vfrac btail vdd pfet_01v8 W=8 L=2 nf=1 mult=1                   $ bias amplifier input
XMB2 bout xset  btail vdd pfet_01v8 W=8 L=2 nf=1 mult=1                   $ bias amplifier input
XMB3 bd1  bd1   vss   vss nfet_01v8 W=2 L=4 nf=1 mult=1                   $ bias amplifier load
XMB4 bout bd1   vss   vss nfet_01v8 W=2 L=4 nf=1 mult=1                   $ bias amplifier load
XCB  bout vss cap_mim_m3_1 W=10 L=10 MF=1                                 $ bias loop compensation
XMSET pref bout xset vss nfet_01v8 W=4 L=1 nf=1 mult=1                    $ forces vfrac onto the set resistor
XRSET xset vss vss res_high_po_1p41 L=235                                 $ 53 kohm, filter resistor type, 10 uA
XMPR pref pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=2                      $ PMOS reference, two units
XMPN nref pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=2                      $ 10 uA to the NMOS reference
XMNR nref nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=2                      $ NMOS reference, two units
XMP0 sp   pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=1                      $ up unit always on, L=2 for output resistance
XMP1 pl1  pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=1                      $ up 5 uA
XMP2 pl2  pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=2                      $ up 10 uA
XMP3 pl3  pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=4                      $ up 20 uA
XMP4 pl4  pref vdd vdd pfet_01v8 W=6 L=2 nf=1 mult=8                      $ up 40 uA
XMQ1 sp   icpb0 pl1 vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1                  $ code switch
XMQ2 sp   icpb1 pl2 vdd pfet_01v8 W=1 L=0.15 nf=1 mult=1                  $ code switch
XMQ3 sp   icpb2 pl3 vdd pfet_01v8 W=2 L=0.15 nf=1 mult=1                  $ code switch
XMQ4 sp   icpb3 pl4 vdd pfet_01v8 W=4 L=0.15 nf=1 mult=1                  $ code switch
XMN0 sn   nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=1                      $ dn unit always on
XMN1 nl1  nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=1                      $ dn 5 uA
XMN2 nl2  nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=2                      $ dn 10 uA
XMN3 nl3  nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=4                      $ dn 20 uA
XMN4 nl4  nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=8                      $ dn 40 uA
XMR1 sn   icp0 nl1 vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1                 $ code switch
XMR2 sn   icp1 nl2 vss nfet_01v8 W=0.5 L=0.15 nf=1 mult=1                 $ code switch
XMR3 sn   icp2 nl3 vss nfet_01v8 W=1 L=0.15 nf=1 mult=1                   $ code switch
XMR4 sn   icp3 nl4 vss nfet_01v8 W=2 L=0.15 nf=1 mult=1                   $ code switch
XUC0 icp0 vss vss vdd vdd icpb0 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC1 icp1 vss vss vdd vdd icpb1 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC2 icp2 vss vss vdd vdd icpb2 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUC3 icp3 vss vss vdd vdd icpb3 sky130_fd_sc_hd__inv_1                    $ code for PMOS switches
XUEI pump_en vss vss vdd vdd penb sky130_fd_sc_hd__inv_1                  $ enable
XUEN miss penb vss vss vdd vdd en sky130_fd_sc_hd__nor2_1                 $ pump off on miss or disable
XUEB en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1                        $ enable complement
XUGU up en vss vss vdd vdd upgb sky130_fd_sc_hd__nand2_1                  $ up output switch drive
XUGV upb enb vss vss vdd vdd upg sky130_fd_sc_hd__nor2_1                  $ up dump switch drive
XUGD dn en vss vss vdd vdd dngb sky130_fd_sc_hd__nand2_1                  $ dn dump switch drive
XUGE dnb enb vss vss vdd vdd dng sky130_fd_sc_hd__nor2_1                  $ dn output switch drive
XMSU vctrl upgb sp vdd pfet_01v8_lvt W=4 L=0.35 nf=1 mult=1               $ up to vctrl, lvt for the low end of the window, lvt minimum length
XMSV vdump upg  sp vdd pfet_01v8_lvt W=4 L=0.35 nf=1 mult=1               $ up to dump
XMSD vctrl dng  sn vss nfet_01v8_lvt W=2 L=0.15 nf=1 mult=1               $ dn from vctrl, lvt for the top of the window
XMSE vdump dngb sn vss nfet_01v8_lvt W=2 L=0.15 nf=1 mult=1               $ dn from dump
XMAT atail nref vss vss nfet_01v8 W=2 L=2 nf=1 mult=4                     $ dump buffer NMOS pair tail 20 uA
XMA1 a1    vctrl atail vss nfet_01v8_lvt W=10 L=0.5 nf=2 mult=1           $ lvt pair keeps gain down to the bottom of the window
XMA2 vdump vdump atail vss nfet_01v8_lvt W=10 L=0.5 nf=2 mult=1           $ NMOS pair, unity feedback
XMA3 a1    a1    vdd vdd pfet_01v8 W=4 L=1 nf=1 mult=1                    $ NMOS pair load
XMA4 vdump a1    vdd vdd pfet_01v8 W=4 L=1 nf=1 mult=1                    $ NMOS pair load
XCD  vdump vss cap_mim_m3_1 W=22 L=22 MF=1                                $ 1 pF holds dump through unmatched pulses
XUPI vc_preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1             $ preset complement
XRPA vdd   ptop  vss res_high_po_1p41 L=14                                $ preset level divider, 1.5 kohm source
XRPB pbot  vss   vss res_high_po_1p41 L=12                                $ preset level divider
XMPE ptop  vc_preset pbot vss nfet_01v8 W=8 L=0.15 nf=2 mult=1            $ divider draws current only during preset
XMTN vctrl vc_preset ptop vss nfet_01v8 W=8 L=0.15 nf=2 mult=1            $ preset switch, charges 28.7 pF in 50 ns
XMTP vctrl presetb   ptop vdd pfet_01v8 W=16 L=0.15 nf=4 mult=1           $ preset switch
CW1  vctrl vss 5f                                                         $ pump output route
CW2  sp vss 2f                                                            $ source node
CW3  sn vss 2f                                                            $ sink node
.ends
