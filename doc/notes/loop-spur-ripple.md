# Model bench: vctrl ripple for the reference spur

The spur estimate first ran the detector and pump with the filter and vbias free on vctrl, started by .ic at the lock level and at the zero-charge offset, and took the first harmonic of the vctrl ripple. At ff_cold the run began with vctrl at 0.223 V instead of the 0.909 V asked for, so the pump ran far from its operating point and the bench read a ripple of 929 uV and a spur of -42.9 dBc. The same deck read 9.0 uV at tt. A plain operating point of that deck at ff_cold does not converge through gmin or source stepping.

The free run was dropped. The bench now holds vctrl through 1 ohm, takes the first harmonic of the pump current in two cycles either side of the zero-charge offset, interpolates it to that offset, and multiplies it by the impedance of the filter measured at the corner (R, C1 and C2 with vbias's load). At ff_cold this gives 1.4 uV and -99.5 dBc. The harmonic of a nearly balanced current is sensitive to how long the detector has run: with two warm-up cycles instead of one the same corner gives 1.9 uV and -96.4 dBc, which matters little against the specification's limit.
