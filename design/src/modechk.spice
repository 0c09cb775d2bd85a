* modechk: primary-mode check on three ring taps
* ta and tb sampled on the rising edge of tclk, mode_ok = ta and not tb
.subckt modechk vdd vss tclk ta tb mode_ok
XUCK tclk vss vss vdd vdd ck sky130_fd_sc_hd__buf_1 $ restores the tap edge; its delay centres the flip-flop aperture on the tclk edge
XUIA ta vss vss vdd vdd tan sky130_fd_sc_hd__inv_1 $ one small inverter on ph5, sharpens the data edge
XUIB tb vss vss vdd vdd tbn sky130_fd_sc_hd__inv_1 $ one small inverter on ph4, same path as ta
XUA ck tan vss vss vdd vdd qan sky130_fd_sc_hd__dfxtp_1 $ kit flip-flop, aperture 72 deg from the data edges at 1300 MHz
XUB ck tbn vss vss vdd vdd qbn sky130_fd_sc_hd__dfxtp_1 $ kit flip-flop, state held for the logic between samples
XUOK qan qbn vss vss vdd vdd mode_ok sky130_fd_sc_hd__nor2b_1 $ not qan and qbn, so ta high and tb low
CWTCLK tclk vss 2f $ wire from ph0
CWTA ta vss 2f $ wire from ph5
CWTB tb vss 2f $ wire from ph4
CWOK mode_ok vss 2f $ wire to the logic
.ends
