# pfdcp static phase error centre

## 1. Failure

The detector's missing-edge cells changed every sample's mismatch draw, and in CI's whole run after them sample 4 at ss_hot gave a static phase error of -82.76 ps against the row's -80 ps (`signoff run`, pfdcp, schematic, 8 samples a corner). Every sample at every corner was negative at its worst: -82.8 to -38.8 ps at ss_hot, -52.4 to -22.0 ps at tt and -42.4 to -14.8 ps at ff_cold.

## 2. Cause

The error at zero net charge follows vctrl. In that run each sample at ss_hot went from about -55 to -80 ps at 0.45 V to about -25 to +15 ps at 1.25 V (the phase_err vector each run prints, codes 6 and 8), and a sample's up and down currents matched within about 1 %. The mean over the window sat near -30 ps at ss_hot and near -20 ps at tt and ff_cold, so the systematic part of the error, not the mismatch, left the ss_hot samples only about 24 ps of room on the negative side.

## 3. Fix

The reference side of the detector is slowed so that the zero-charge point moves toward a lagging fb. The reset is common to both sides, so a later up edge lengthens the dn pulse by the same delay and moves the error by it. An NMOS gate load of W = 1.4 um, L = 0.5 um on the reference input inverter's output (rcb) does this. The move is about 25 ps at ss_hot, read from the middle of the samples' spread before and after (two different draws, no nominal run), and like the error it is largest at ss_hot.

Slowing up by d also widens the early side of the lock window by d and narrows the late side by d, both measured at the detector inputs. The up side of the window sampler therefore takes a clkdlybuf4s15 in place of its clkdlybuf4s18 (both sides now end with a clkdlybuf4s15, the dn side still adds its clkdlybuf4s25), which takes the early side back to about its former width, while the late side, the larger one before, is about 35 ps narrower.

The pfdcp window search stopped at 500 ps of offset on its grid, and one sample's early side at ss_hot ran past it; a side that never flips keeps its 1 s bound. The grid now runs on the same 9.375 ps step to 650 ps.

## 4. Runs

`signoff sim signoff/argyle.toml pfdcp --corner C -j 8` (schematic, 8 samples; the gate load adds a device, so every sample's draw differs from the run in section 1):

| Corner | Error over the window (ps) | Early side (ps) | Late side (ps) |
|---|---|---|---|
| tt | -45.2 to +36.1 | 237.6 to 280.8 | 233.8 to 274.1 |
| ss_hot | -63.8 to +46.5 | 334.6 to 400.8 | 320.5 to 389.2 |
| ff_cold | -33.7 to +20.2 | 190.1 to 215.2 | 187.7 to 218.2 |

The static phase error row is met at every corner with 16 ps to spare at ss_hot. The larger side of the window now meets its 300 ps at tt (280.8 ps, 302.0 before) and stays open at ss_hot (400.8 ps, 426.6 before). The missref bench at all three corners (`signoff sim signoff/argyle.toml missref --corner tt,ss_hot,ff_cold`) gave the same flags and wrong-sign count as before, a worst drop of 17.18 mV and t_miss of 0.85, 1.16 and 0.69 ns.
