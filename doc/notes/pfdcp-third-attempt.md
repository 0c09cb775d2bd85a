# pfdcp third attempt

## 1. Design

The third attempt at the static phase error, pump mismatch, reset pulse and lock window rows changed all three blocks. The detector's flip-flops were replaced by single-phase dynamic state stages of 2 to 8 um devices behind mid-threshold input inverters, with the reset pulse set by an o21ai_2, two inv_1 and an inv_4 (see the pfd timing mismatch note). In the pump, the PMOS copy into the NMOS reference and the NMOS reference are eight units each (see the cp reference match note). The lock window sampler delays with kit delay cells instead of an RC (see the lockwin window scaling note).

The table below gives the result from the pfdcp testbench with 8 mismatch samples at each corner (schematic, `signoff sim signoff/argyle.toml pfdcp --corner C -j 3`).

| Corner | Phase error (ps) | t_rst (ps) | w, smaller side (ps) | w, larger side (ps) | Mismatch (%) |
|---|---|---|---|---|---|
| tt | -14.8 to +28.2 | 248 to 262 | 179 to 197 | 192 to 232 | 0.59 to 3.30 |
| ss_hot | -57.0 to +28.1 | 330 to 346 | 243 to 271 | 272 to 335 | 1.01 to 3.16 |
| ff_cold | -11.1 to +32.4 | 191 to 202 | 123 to 150 | 150 to 183 | 1.12 to 3.49 |

The phase error and the reset pulse meet their limits at every corner. One sample at each corner exceeds the 3 % mismatch limit, the window exceeds 0.3 ns in four ss_hot samples and falls below 0.15 ns in every ff_cold sample.

## 2. Steps tried

Every step below was run with 8 mismatch samples unless marked nominal, schematic in every case. The steps marked "without window" used a copy of the pfdcp testbench with the window search removed, which measures phase error, t_rst and mismatch exactly as the full testbench does. Note that a change in the device list draws new samples, so a range moves by 10 to 20 ps between runs of the same circuit.

| Step | Run | Result |
|---|---|---|
| Drive gates upsized (dfrtp_4, inv_4, nand2_4, nor2_4, and2_4), mirrors at L = 2 um | ss_hot, without window | phase error -145.4 to +41.5 ps, t_rst 397 to 425 ps, mismatch 4.0 to 10.3 %, dn lost in one sample |
| MIM of 8 fF on the dn request node to centre the error | nominal, without window | error moved by about -100 ps (-83.4 ps at tt, -129.8 ps at ss_hot) |
| o21ai_2 reset gate, pump cascodes at four times the area | ss_hot, without window | phase error -70.9 to +89.1 ps, t_rst 340 to 381 ps, mismatch 0.7 to 7.5 % |
| o21ai_2 reset gate alone | ss_hot, full | phase error -55.7 to +90.7 ps, t_rst 340 to 381 ps, w 233 to 371 ps, mismatch 1.4 to 8.8 % |
| Dynamic state stages, reset through o21ai_2 and inv_4 | nominal, without window | phase error -25.3 ps at tt, -47.8 ps at ss_hot, t_rst 146 ps at ff_cold |
| Reference copy and NMOS reference at eight units | nominal, without window | mismatch 1.49 % at ss_hot, 0.87 % at ff_cold |
| Reset delay of two inv_1 | ss_hot, without window | phase error -75.4 to +12.5 ps, t_rst 332 to 346 ps, mismatch 1.5 to 3.6 % |
| Mid-threshold input inverters | all corners, without window | phase error -14.8 to +26.5 ps (tt), -54.9 to +9.3 ps (ss_hot), -14.7 to +17.8 ps (ff_cold) |
| Window from clkdlybuf4s50 and two inverters | nominal, full | w 335 and 305 ps (tt), 434 and 404 ps (ss_hot), 251 and 224 ps (ff_cold) |
| Window from clkdlybuf4s15 with clkdlybuf4s18 (early) or clkdlybuf4s25 (late) | nominal, full | w 193 and 221 ps (tt), 264 and 321 ps (ss_hot) |

A sensitivity run at ss_hot (nominal, 2 mV in series with one gate at a time) showed that the PMOS copy into the NMOS reference and the NMOS reference each moved the down current by 2.5 to 2.8 % and the phase error at vctrl 1.25 V by about 20 ps, while the cascodes moved the current difference by under 0.2 %. A delay run at ss_hot (8 samples) on the flip-flop detector showed that its sample phase errors followed the difference of the up and dn pulse widths at the switch gates, as given in the pfd timing mismatch note.

## 3. Open points

The pump mismatch has a systematic part, the up current being 1.5 to 2 % above the down current near the middle of the window at every corner. Narrowing the NMOS reference by 1 % (W = 5.94 um) is expected to cancel it, and has not been measured. The window needs a delay whose spread from ff_cold to ss_hot is well under the factor of two between its limits, which neither the res_high_po and MIM delay (0.70 to 1.43 of tt) nor the kit delay cells (about 0.73 to 1.45) provide.
