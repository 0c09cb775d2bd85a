* ---------------------------------------------------------------------------
* lpf.spice   second-order passive loop filter
* ---------------------------------------------------------------------------
* R 18 kohm with C1 28 pF to vss, C2 0.7 pF on vctrl with the node parasitics
.subckt lpf vdd vss vctrl
XR1  vctrl zero vss res_high_po_1p41 L=77                $ 18.0 kohm, same type as the pump reference resistor
XC1  zero  vss  cap_mim_m3_1 W=29.4 L=29.4 MF=16         $ C1 28 pF, sets the zero near f_c/6.3
XC2  vctrl vss  cap_mim_m3_1 W=16 L=16 MF=1              $ 0.52 pF, pump, bias and wire add about 0.18 pF
CW1  vctrl vss  20f                                      $ vctrl route to pump and bias
CW2  zero  vss  5f                                       $ resistor to C1
.ends
