* -----------------------------------------------------------------------------
* argyle_core.spice   argyle-loop core: the leaves connected
* -----------------------------------------------------------------------------
* The leaves come from their xschem netlists (build/netlist). Ring taps: ph0,
* ph4 and ph5 go to the mode check, ph3 to the divider restorer and ph8 to the
* output restorer.

.subckt argyle_core vdd vss ref_in
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 trim4 trim5
+ pump_en vc_preset ring_en ring_rst miss_arm swap
+ clk_out fb early late miss mode_ok dcd_out vctrl

* reference path and detector
xrefrx   vdd vss ref_in ref_clk                             refrx
xpfd     vdd vss ref_clk fb fb_mid miss_arm up upb dn dnb miss cut  pfd
xlockwin vdd vss up dn early late                           lockwin

* pump and filter
xcp      vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 pump_en cut vc_preset vctrl  cp
xlpf     vdd vss vctrl                                      lpf

* oscillator
xvbias   vdd vss vctrl vtail vtailp                         vbias
xring    vdd vss vtail vtailp band0 band1 band2 band3 ring_en ring_rst
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8                ring
xmodechk vdd vss ph0 ph5 ph4 mode_ok                        modechk

* restorers, divider and output
xrestore vdd vss ph3 ph8 vco_div vco_out                    restore
xdiv     vdd vss vco_div ratio0 ratio1 ratio2 ratio3 ratio4 fb fb_mid  div
xobuf    vdd vss vco_out trim0 trim1 trim2 trim3 trim4 trim5 clk_out  obuf
xdcd     vdd vss clk_out swap dcd_out                       dcd
.ends argyle_core
