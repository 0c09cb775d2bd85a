* ---------------------------------------------------------------------------
* lockwin.spice   lock window sampler
* ---------------------------------------------------------------------------
* up and dn are sampled after a flip-flop and a delay of gates alone
.subckt lockwin vdd vss up dn early late
XUUC up vdd uclr vss vss vdd vdd ua1 sky130_fd_sc_hd__dfrtp_1             $ holds the edge however short up is
XUUD ua1 vss vss vdd vdd ua7 sky130_fd_sc_hd__clkdlybuf4s15_1           $ window delay, gates alone so it scales as the reset pulse does
XUUE ua7 vss vss vdd vdd ua2 sky130_fd_sc_hd__clkdlybuf4s15_1           $ window delay, short because the reference side of the detector is slowed
XUU1 ua2 vss vss vdd vdd ua3 sky130_fd_sc_hd__inv_1                       $ window delay
XUU2 ua3 vss vss vdd vdd ua6 sky130_fd_sc_hd__inv_1                       $ sample clock
XUUR ua6 vss vss vdd vdd uclr sky130_fd_sc_hd__inv_1                      $ clears the flip-flop once the sample is taken
XUUF ua6 up vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1                $ up still high, reference leads
XUDC dn vdd dclr vss vss vdd vdd da1 sky130_fd_sc_hd__dfrtp_1             $ holds the edge however short dn is
XUDD da1 vss vss vdd vdd da7 sky130_fd_sc_hd__clkdlybuf4s15_1           $ window delay
XUDE da7 vss vss vdd vdd da2 sky130_fd_sc_hd__clkdlybuf4s25_1           $ window delay, longer because dn reaches the sampler earlier
XUD1 da2 vss vss vdd vdd da3 sky130_fd_sc_hd__inv_1                       $ window delay
XUD2 da3 vss vss vdd vdd da6 sky130_fd_sc_hd__inv_1                       $ sample clock
XUDR da6 vss vss vdd vdd dclr sky130_fd_sc_hd__inv_1                      $ clears the flip-flop once the sample is taken
XUDF da6 dn vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1                 $ dn still high, feedback leads
* Estimated wire loads until the block is drawn. Both sides carry the same
* load so that the early and late delays move together.
CW1  ua1  vss 1f                                                          $ holding flop to delay cell
CW2  ua7  vss 1f                                                          $ between delay cells
CW3  ua2  vss 1f                                                          $ delay cell to inverter
CW4  ua3  vss 1f                                                          $ inverter to inverter
CW5  ua6  vss 2f                                                          $ sample clock to two pins
CW6  uclr vss 2f                                                          $ clear back to the holding flop
CW7  early vss 5f                                                         $ route to the logic synchronisers
CW8  da1  vss 1f                                                          $ as the up side
CW9  da7  vss 1f                                                          $ as the up side
CW10 da2  vss 1f                                                          $ as the up side
CW11 da3  vss 1f                                                          $ as the up side
CW12 da6  vss 2f                                                          $ as the up side
CW13 dclr vss 2f                                                          $ as the up side
CW14 late vss 5f                                                          $ route to the logic synchronisers
.ends
