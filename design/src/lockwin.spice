* ---------------------------------------------------------------------------
* lockwin.spice   lock window sampler
* ---------------------------------------------------------------------------
* up and dn are sampled after a copy of the detector flip-flop and an RC delay
.subckt lockwin vdd vss up dn early late
XUUC up vdd uclr vss vss vdd vdd ua5 sky130_fd_sc_hd__dfrtp_1             $ copy of the detector flip-flop, holds the edge however short up is
XRUW ua5 ur vss res_high_po_0p35 L=5                                      $ fixed part of the window
XCUW ur vss cap_mim_m3_1 W=3.5 L=3.5 MF=1                                 $ window capacitor
XUUK ur vss vss vdd vdd urb sky130_fd_sc_hd__inv_1                        $ squares the RC edge
XUUL urb vss vss vdd vdd ua6 sky130_fd_sc_hd__inv_1                       $ sample clock
XUUR ua6 vss vss vdd vdd uclr sky130_fd_sc_hd__inv_1                      $ clears the copy once the sample is taken
XUUF ua6 up vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1                $ up still high, reference leads
XUDC dn vdd dclr vss vss vdd vdd da5 sky130_fd_sc_hd__dfrtp_1             $ copy of the detector flip-flop
XRDW da5 dr vss res_high_po_0p35 L=5                                      $ fixed part of the window
XCDW dr vss cap_mim_m3_1 W=3.25 L=3.25 MF=1                               $ window capacitor, smaller because dn reaches the sampler later
XUDK dr vss vss vdd vdd drb sky130_fd_sc_hd__inv_1                        $ squares the RC edge
XUDL drb vss vss vdd vdd da6 sky130_fd_sc_hd__inv_1                       $ sample clock
XUDR da6 vss vss vdd vdd dclr sky130_fd_sc_hd__inv_1                      $ clears the copy once the sample is taken
XUDF da6 dn vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1                 $ dn still high, feedback leads
.ends
