# Loop bench: restorer loads in the tuning run

The tuning run of the model and loop benches first loaded the restorer with the transistor divider and output driver, and the driver with the 200 fF clock load, as in the core. That run cost 39 CPU s for 60 ns of simulation at tt, against 11 s for the bias, ring, mode check and restorer alone, because the divider's kit cells and the driver's MIM trim banks dominate the matrix load. Sweeping 16 bands at five control voltages that way would have taken about 10 CPU minutes a corner.

The restorer's second stage isolates the ring taps from those loads, so the tuning run now loads vco_div with 4 fF and vco_out with 6 fF. At band 3 and vctrl = 0.85 V the ring ran at 833.131 MHz with the capacitors and at 833.145 MHz with the blocks (scratch decks at tt, schematic, counted from 40 to 70 ns after release), a difference of 0.002 %. The mode check stays on ph0, ph4 and ph5 as transistors, because it loads the ring taps directly.
