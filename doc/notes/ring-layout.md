# Ring core layout

## 1. Floorplan

The ring core is drawn by layout/ring.tcl in Magic with the kit's device generators, and `make layout` writes build/layout/ring.gds. Each band plate is held by a PMOS from the plate to the stage output, as in the stage schematic. With plate_hold set to resistor, the script draws the earlier plate resistors (res_xhigh_po_0p35, L = 30 um) under their own bit's run instead, and the holds' strip is left out. One cell, ring_stage, holds a whole stage with its band bank and is placed nine times in a row. The enable and reset inverters sit in a 5 um column at the left end, where every port is labelled. The device sizes and finger counts are set in a table at the top of the script. The stage is 14.5 um wide and about 87 um tall, and the core covers 12066 um² (ring.area_um2 of `signoff run signoff/ring.toml`).

The stage is built up in bands, listed below from the bottom.

| Band | Contents |
|---|---|
| Lower vss rail | substrate taps, metal1 and metal2 |
| Band switches | MB0 to MB3, one finger each, gates to the band lanes |
| Band lanes | band0 to band3 on metal3 |
| Plate holds | MH0 to MH3 in an n-well strip with its own vdd tap row |
| Band bank | bit 3 as a column of 8 MIM units, bits 0, 1 and 2 as a second column (1, 2 and 4 units) |
| Output bar | metal4, joins the top plates |
| vss rail | substrate taps |
| Pull-down row | MSN, MFN, then MN3, MN1 and MRN under their pull-up partners |
| Pull-down lanes | vtail, ring_en, ring_rst on metal2 |
| Phase channel | nine phase tracks on metal2, 1.2 um pitch |
| Pull-up lanes | ring_rstb, ring_enb, vtailp on metal2 |
| Pull-up row | MSP, MHP, then MP3, MP1 and MRP, in one n-well |
| vdd rail | n-well taps |

The output and both look-back inputs of a stage cross the channel as metal3 columns at fixed places in the cell. The output pairs (MP3, MP1, MRP and MN3, MN1, MRN) face the channel, so these columns only span the channel. The output then runs down on metal4 to the band bank. A bottom plate is taken from its group's lowest unit by a metal2 run under the bank to its hold and its switch. The vdd of the holds' well comes down the inverter column on metal4. Each reset column (rstp, rstn) crosses its lane and its rail, and the top cell places the via that ties an even stage to ring_rstb and vss and an odd stage to vdd and ring_rst.

## 2. Phase tracks

Stage k drives track k and reads tracks k-1 and k-3 through vias that the top cell places at the crossings. The stages take the row slots 0, 1, 2, 3, 7, 8, 5, 6, 4 (stage 0 to 8), which keeps the three taps of every phase within 89.8 um. Each track covers its taps and is then drawn out to that common length, so every phase carries the same wire. The tracks are stacked in phase order (0, 2, 4, 6, 8, 1, 3, 5, 7), so that neighbours lie one stage delay apart and switch nearly together.

## 3. Checks

The table below is from `signoff run signoff/ring.toml` with the stage at its present sizes and the plate holds drawn. The frequencies are of the extracted netlist.

| Check | Result |
|---|---|
| drc | 0 errors in the KLayout deck and in Magic's full rules |
| lvs | match with the xschem netlist |
| pex | ring.wiring_fF = 1685.2 |
| faults | tests/faults/ring_lookback_wire.patch fails lvs |
| spec drawn_range_high | 1083.69 MHz at tt, 879.31 MHz at ss_hot, 1345.40 MHz at ff_cold (limit 800), met |

The bench is bench/ring_core.sp (band 0, vctrl = 1.25 V, four periods of ph0 counted from 201 ns after release). It took 130.5, 106.8 and 153.1 CPU s at tt, ss_hot and ff_cold in that run. On the schematic the same deck gives 1899.2 MHz at tt and 1521.5 MHz at ss_hot (`signoff sim signoff/ring.toml ring --schematic`), so the drawn core runs at 0.57 and 0.58 of its schematic.

The stage at two thirds of these widths missed the row when drawn. With plate holds it gave 868.90, 705.64 and 1081.61 MHz at tt, ss_hot and ff_cold, against 1912.0 and 1525.7 MHz at tt and ss_hot on its schematic (0.45 and 0.46). With plate resistors it gave 914.98, 740.59 and 1145.31 MHz, against 1773.6 and 1381.6 MHz on its schematic (0.52 and 0.54).

## 4. Speed of the drawn ring

In the plate-resistor form each phase node carries about 43 fF of wiring in the extraction (`signoff extract`). Runs at tt of an earlier extraction of that form (888.9 MHz) with classes of capacitors taken out of the netlist show where the speed goes. With every wiring capacitor taken out, the extracted devices alone ran at 1775.9 MHz.

| Capacitors removed | f_high_mhz at tt |
|---|---|
| none | 888.9 |
| from each phase node to vss and vdd | 1046.1 |
| all but those of the bottom plates | 1299.6 |

There the bottom plates float in band 0, and the fringe of the MIM units' metal3 plates to the substrate (about 5 fF on bit 3) loads the output in series with the MIM capacitor. That fringe belongs to the kit's MIM cell, and a plate filled across the gaps of a group gave no less. The tracks and the output column make up most of the rest.

## 5. Failures met

1. A source or drain run past a multi-finger device's far gate contacts shorted the gate to it (in3 to the output, ring_en to vss). At L = 0.15 um the generator alternates the gate contacts top and bottom and puts mcon on all of them. Multi-finger devices are now strapped only by metal2 bars inside the diffusion, and the pull-ups are generated like the pull-downs and flipped, so that the contacts with metal face the channel.
2. A two-finger band switch carries metal on both contacts, and its source run to the rail shorted band3 to vss. Every band switch is now one finger.
3. An mcon strip across the gate contacts broke ct.1_b and ct.2 in KLayout and mcon.2 in Magic. The strap is now a metal1 bar over the generator's own contacts.
4. The metal of the far gate contacts is below the minimum area (m1.6). It is grown 0.28 um away from the diffusion. When the vdd rail was later moved to 1.0 um above the pull-up row, that metal touched the rail and shorted ring_enb to vdd. The rail now sits 1.4 um above the row.
5. A second run in the same folder loaded the previous run's cells, so new paint landed on old and Magic reported 1567 errors. `make layout` removes build/layout/*.mag first.
6. The generator does not centre every device on its own origin (the contact stripes of a one-finger 4.5 um pull-up span -2.43 to 2.07 um), and the bars missed their stripes. Devices are now placed by the diffusion edges read from the generated cell.
7. via2 under a MIM unit breaks capm.8, and resistor head vias 1.07 um from the plates broke capm.11 and capm.2b_a. Bottom plates are taken beside the capm, and the output bar sits 1.8 um above the bank.
8. A 16 um pull-up row broke LU.3 (p-diffusion more than 15 um from an n-tap). The pull-up row is now at most 12.8 um tall, so MSP and MHP take fingers of 12 um.
9. The first extracted ring ran at 643.5 MHz at tt against 1773.6 MHz on the schematic (0.36). Tracks in stage order ran the full row and lay beside phases of nearly opposite sign (9.5 fF a pair), and the output column spanned both rows. Phase-ordered tracks, the row slots of section 2, outputs at the channel edge and an 11.9 um stage brought it to 915.0 MHz.
10. xschem writes each leaf as a top-level deck, so the bench wraps the vbias, modechk and restore netlists in .subckt lines of its own around their .include.
11. The stage schematic moved from plate resistors to PMOS plate holds during the work, so the script draws either form (plate_hold). The holds' generated cells each carry their own n-well, 1.2 um apart, which broke nwell.2a and hvi.5 until the holds' well strip was drawn 1 um below the widest hold.
12. Magic exits with a segmentation fault (status 139) when HOME is unset, so `make layout` gives it a fresh temporary HOME in that case. An empty HOME works as it is.

## 6. Netlist for the benches

Magic writes every finger and every MIM unit as its own instance, 373 transistors and 135 MIM units for the ring, against 166 and 36 in the schematic. The ring bench of the main configuration at tt took 617 CPU s on that netlist. `make extracted` runs `signoff extract layout/extract.toml ring` and tools/merge_fingers.py, which joins fingers that share all four nets, model and length into one instance with nf set to their count and their widths, areas and perimeters summed, and MIM units of one size on the same nets into one instance with m set. Every capacitor of the extraction is kept. Both configurations simulate that netlist (key extracted), and signoff matches it against the schematic.

The table below compares the two netlists at tt (extracted).

| Run | Magic's netlist | Merged fingers |
|---|---|---|
| ring_core, f_high_mhz | 1083.69 | 1086.28 |
| ring bench, f_high_mhz | 1083.51 | 1087.70 |
| ring bench, f_low_mhz | 260.76 | 260.92 |
| ring bench, CPU s | 617 | 302, 251 with KLU |

The ring, drift, bias-step and start decks now select KLU, which gave the same figures to four digits in the ring bench.

## 7. Resistance

signoff judges the ring on capacitance alone. A scratch configuration with parasitics = "rc" ran the ring_core deck at ss_hot at 755.6 MHz, against 848.0 MHz with capacitance alone, both with the same bias netlist (extracted). The resistance costs about 11 % at the fastest band and leaves it short of 800 MHz there. Which nets carry the loss (the gates of the wide fingers, the straps of the output pairs or the phase tracks) was not traced.
