# model window sides

## 1. Failure

The model's lock window was one value, the mean of the two sides that the model bench's detector run measured (178.0 and 211.8 ps at ff_cold). Once the sides were given to the model separately, the detector run's waveforms showed that the circuit's early pin is set with fb behind the reference, so the side named early in the parameters was the one the model had to apply with fb ahead, and the other way round (model bench, detector run at tt and ff_cold, schematic).

## 2. Cause

The detector run (refrx from 50 ohm, pfd and lockwin) steps fb about the reference and reads both flags at the end of each cycle. With fb 267 ps behind the reference at tt, up stays high for 517 ps and dn for 271 ps, and the early pin is set. With fb 276 ps ahead, dn stays high for 567 ps and the late pin is set. The bench took each pin's threshold without its sign and named it after the pin. The model's window sets late when up is still high (fb behind) and early when dn is still high (fb ahead), which is the convention of the logic's inputs and of the model's phase error (fb minus reference). The logic reads early or late only as their OR, so the swap shows only in the model.

## 3. Fix

The detector run now names each side by the sign of the phase error that sets a flag, and fails when both flags change on one side or one never changes. The parameters are t_window_early (fb ahead, dn still high) and t_window_late (fb behind, up still high). model_lockwin samples up at t_rst + t_window_late after its rise and dn at t_rst + t_window_early, and the lock check and the report count of lock_from_reset use the same sides. The sides at each corner are given below (model bench, schematic with the extracted ring).

| Corner | t_window_early, fb ahead (ps) | t_window_late, fb behind (ps) |
|---|---|---|
| tt | 260.6 | 252.2 |
| ff_cold | 211.8 | 178.0 |

A withheld reference edge leaves a dn charge that slows the ring, so fb falls behind and the excursion is judged against the late side. At ff_cold that side is 178.0 ps, not the 211.8 ps that the missing-edge review took for it.
