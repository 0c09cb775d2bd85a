* ---------------------------------------------------------------------------
* pfd.spice   tri-state phase detector with missing-reference flag
* ---------------------------------------------------------------------------
* Reset through o21ai; a dn pulse outlasting the window sets miss
.subckt pfd vdd vss ref_clk fb miss_arm up upb dn dnb miss
XUFU ref_clk vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1        $ up state, D tied high
XUFD fb vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1             $ dn state, D tied high
XURQ qu miss qd vss vss vdd vdd rstb sky130_fd_sc_hd__o21ai_1            $ reset on up and dn, or on dn with miss, reset to Q keeps the pulse past the dead zone
XUUI qu vss vss vdd vdd qub sky130_fd_sc_hd__inv_1                       $ up split
XUUP qub vss vss vdd vdd up sky130_fd_sc_hd__inv_2                       $ up to pump and window
XUUB qu vss vss vdd vdd upb sky130_fd_sc_hd__inv_2                       $ upb to pump
XUDI qd vss vss vdd vdd qdb sky130_fd_sc_hd__inv_1                       $ dn split
XUDP qdb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2                       $ dn to pump and window
XUDB qd vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2                       $ dnb to pump
XUMA qd vss vdd vss vss vdd vdd md3 sky130_fd_sc_hd__o21ai_1             $ copy of the reset gate
XUMJ md3 vss vss vdd vdd md4 sky130_fd_sc_hd__inv_1                      $ restores polarity
XUMK md4 vss vss vdd vdd md5 sky130_fd_sc_hd__clkdlybuf4s50_1           $ outlasts the widest lock window, short enough to spare vctrl
XUMF md5 qd mrb vss vss vdd vdd miss sky130_fd_sc_hd__dfrtp_1            $ dn still high late means a missing reference edge
XUAI miss_arm vss vss vdd vdd armb sky130_fd_sc_hd__inv_1                $ arm
XUMR ref_clk armb vss vss vdd vdd mrb sky130_fd_sc_hd__nor2_1            $ miss held clear while ref_clk high or disarmed
CW1  up vss 3f                                                          $ route to pump and window
CW2  dn vss 3f                                                          $ route to pump and window
CW3  upb vss 2f                                                         $ route to pump
CW4  dnb vss 2f                                                         $ route to pump
CW5  rstb vss 2f                                                        $ reset route
.ends
