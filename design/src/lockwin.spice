* ---------------------------------------------------------------------------
* lockwin.spice   lock window sampler
* ---------------------------------------------------------------------------
* up and dn are sampled by a copy of the detector reset delay plus a short delay
.subckt lockwin vdd vss up dn early late
XUUA up vss vdd vss vss vdd vdd ua3 sky130_fd_sc_hd__o21ai_1             $ copy of the reset gate
XUUJ ua3 vss vss vdd vdd ua4 sky130_fd_sc_hd__inv_1                      $ window delay
XUUK ua4 vss vss vdd vdd ua5 sky130_fd_sc_hd__clkdlybuf4s15_1            $ window width
XUUF ua5 up vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1               $ up still high, reference leads
XUDA dn vss vdd vss vss vdd vdd da3 sky130_fd_sc_hd__o21ai_1             $ copy of the reset gate
XUDJ da3 vss vss vdd vdd da4 sky130_fd_sc_hd__inv_1                      $ window delay
XUDK da4 vss vss vdd vdd da5 sky130_fd_sc_hd__clkdlybuf4s15_1            $ window width
XUDF da5 dn vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1                $ dn still high, feedback leads
.ends
