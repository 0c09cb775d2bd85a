# Off band plates floated

## 1. Failure

With its switch off, the bottom plate of a band capacitor (cbK of the stage) was tied to nothing but the switch's drain junction. The design review (finding L9) saw the bit 3 plate at tt and band 3 fall to about -0.75 V after release and swing from -0.35 to +1.32 V at 600 ns with its mean drifting. The ring crept by about 1e12 Hz/s, and the drains of the off switches beside the ring were forward biased every cycle.

## 2. Cause

An off plate has no DC path. It keeps the level it had when its switch opened and then follows the output through the capacitor, so part of each swing goes below vss. The drain junction clamps the low side and charges the plate a little every cycle, and the mean moves for microseconds. The frequency moves with it because the junction's capacitance and its clamp current load the output.

## 3. Fix

Each bit carries a PMOS hold (MH0 to MH3, L = 0.15 um) from its plate to the stage output, with its gate on the band bit and its body on vdd. With the bit off the hold conducts, the capacitor has no DC across it, and the plate follows its own phase inside the rails. With the bit on the hold's gate sits at vdd and its switch to vss carries no DC. The hold widths follow the bit (0.42, 0.42, 0.84 and 1.68 um), so each plate reaches its phase in about 0.3 ns after its switch opens. The two smallest switches were widened, bit 0 from 0.5 to 1 um and bit 1 from 1 to 1.5 um. The estimated wire loads of the taps were removed with the same change (doc/notes/ring-stage-schematic.md).

A res_xhigh_po_0p35 of L = 30 (about 171 kohm) from each plate to its output was tried first. It held the plates (lowest +0.043 V at tt, band 6, 0.85 V), but the kit's res_xhigh_po body is a voltage-dependent resistor, and 36 of them raised the ring bench's CPU time from 219 to 512 s at tt. A 150 ns run of ring and vbias at band 6 took 76 s with the resistors, 34 s with the PMOS holds and 28 s with neither (tt, schematic, decks kept outside the project). The resistor also left the plate to settle with RC of about 13 ns for bit 3.

A hold that opens while its phase falls cannot follow at once, because the PMOS conducts only while its phase is above its threshold. The plate then dips below vss for less than one period after the band change. In the ring bench that dip reached -0.78 V at tt, within the period after the change that the bench does not count. Widths of 0.42 um on every bit left a dip of -0.49 V on bit 3 for a few periods after a change in a short run at band 9 to band 6. The scaled widths removed it there (-0.017 V).

## 4. Runs

The ring bench reads stage 0's bit 0 and bit 3 plates in every counted window, from one period after each band change, and counts band 3 at 0.85 V over 16 periods in the sweep and again at the end. The table below gives the ring bench at tt (schematic).

| Figure          | Floating plates, wire loads | PMOS holds, no wire loads |
|-----------------|------------------|-------------|
| f_low_mhz       | 225.81           | 229.41      |
| f_high_mhz      | 1732.35          | 1698.73     |
| overlap_min_pct | 68.89            | 69.06       |
| reach_min_pct   | 23.63            | 23.83       |
| step_max_pct    | 19.92            | 20.18       |
| power_mw        | 3.08 (band 3)    | 3.05 (band 3) |
| creep_pct       | 0.071            | 0.022       |
| plate_min_v     | not read         | -0.115      |
| plate_max_v     | not read         | 1.798       |

The lowest reading, -0.115 V, is an on plate ringing through its switch. creep_pct and creep_hz_per_s compare band 3 in the sweep with the same band at the end, 20 ns after vctrl returns from 1.25 V, so what is left of them is mostly the bias still settling and the count's resolution.

A longer baseline separates the plates from the rest. The ring was released at band 6 and 0.85 V with the bench's loads and step control and counted over 16 periods from 200, 400 and 800 ns after release (tt, schematic, a deck kept outside the project). The table below gives the rates between those windows and the plates over the whole run.

| Figure                   | Floating plates | PMOS holds |
|--------------------------|-----------------|-------------|
| f at 200 ns (MHz)        | 584.349         | 584.206     |
| f at 800 ns (MHz)        | 584.573         | 584.257     |
| creep, 200 to 400 ns     | +6.50e11 Hz/s   | -1.49e11 Hz/s |
| creep, 400 to 800 ns     | +2.35e11 Hz/s   | +2.02e11 Hz/s |
| creep, 200 to 800 ns     | +3.73e11 Hz/s   | +8.5e10 Hz/s |
| lowest off plate         | -0.378 V        | +0.090 V    |
| highest bit 3 plate      |                 | 1.766 V     |

With the holds the two shorter rates differ in sign, which is the count's resolution, and the plates stay inside the rails.

The ring bench at tt took 165 s of CPU with the holds and the longer band 3 counts, with two other runs beside it on this host. The previous netlist's bench took 118 s with one other run beside it.
