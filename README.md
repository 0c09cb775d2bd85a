# argyle-loop

argyle-loop is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 into one 400 to 800 MHz core clock with a trimmed duty cycle, and drives a 200 fF clock-tree load. Its oscillator is a nine-stage multi-path gated ring with 16 capacitor bands, released from a held snapshot of its primary mode. Every analog block is a transistor-level xschem schematic on the kit in `$PDK_ROOT`, and the whole loop is simulated in ngspice.

## 1. Block diagram

```
ref_in -50R- refrx -> pfd -> up/dn -> cp -> vctrl (lpf) -> vbias -> ring[band] -> restore -+-> obuf[trim] -> clk_out (200 fF)
                        ^                                                |                  |        '-> dcd
                        '------------------------------- div[N] <--------+------------------'
              pfd -> lockwin -> early/late                ring taps ph0, ph4, ph5 -> modechk -> mode_ok
```

The divider takes its clock from its own restorer ahead of the duty-trim stage, so trimming never disturbs the loop. The leaves are connected in `spice/argyle_core.spice`. The datasheet is in `doc/datasheet.md`, with the oscillator in its section 5.

## 2. Results

The table gives each row of the specification with the figure that the named run gave on the schematic (transistors with estimated wire loads). Nothing here comes from the model, which is not built yet, or from an extracted layout. Ranges are over 8 mismatch samples.

| Row | Limit | tt | ss_hot | ff_cold | Run | Status |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 216.9 | 171.1 | 282.5 | ring bench | met |
| range_high | at least 800 MHz | 1673.1 | 1371.1 | 2093.8 | ring bench | met |
| band_overlap | at least 10 % | 68.1 | 60.7 | 76.0 | ring bench | met |
| primary_mode | 1 | 1 | 1 | 1 | start bench | met |
| primary_mode_mismatch | 1 in 8 samples | 1 | | | start bench, 8 samples | met |
| divider_ratios | 0 errors | 0 | 0 | 0 | divider bench | met |
| static_phase_error | -80 to 80 ps | -14.8 to 28.2 | -57.0 to 28.1 | -11.1 to 32.4 | pfdcp bench, 8 samples | met |
| lock_typical | 1 | 1 | | | loop bench | met |
| lock_every_corner | 1 | 1 | 0 | 1 | loop bench | open at ss_hot |
| power | at most 14 mW | 4.69 | | | loop bench | met |
| bandwidth, phase margin, lock time, lock report, loss of lock, jitter, spur, model agreement | | | | | model | not built |
| duty_trimmed | 48 to 52 % | | | | duty bench | not built |
| logic_bench, logic_reset, flow rows | | | | | logic | not built |

The figures come from `signoff sim signoff/argyle.toml BENCH --corner C` and the loop rows from the loop bench in a whole `signoff run signoff/argyle.toml` (CI). At tt the loop settles within 100 ps after 0.76 us and its worst error over the last 16 cycles is -99.6 ps, just inside the window, with a static error near -70 ps. Rows of the project's own (band reach, drift, missing reference, lock window, reset pulse, pump mismatch, trim) are in section 3 of the datasheet, and every open row stands in `signoff/pending` with its best figure.

## 3. Set-up

The project needs these tools, all present on the machine it was built on:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each row of `signoff/argyle.toml` |
| ngspice 45 | every simulation |
| xschem | netlists the leaf schematics |
| SKY130 kit in `$PDK_ROOT` (sky130A) | device models, symbols and standard cells |
| Python 3 with numpy, scipy, matplotlib and pytest | the bench script, plots and tests |

Two commands do all the set-up on a fresh machine with those tools:

```
make          # netlists every leaf, runs the closed loop at tt and writes doc/plots/lock_transient_tt.png
make test     # the tests
```

`make signoff` runs `signoff run signoff/argyle.toml` whole, and `.ci/run` installs the Python packages, runs `make test`, signs off every configuration in `signoff/`, and prints `signoff/pending` and each bench's CPU time. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

## 4. Repository

| Folder | Contents |
|---|---|
| `design/src` | sized device list of each leaf, with the reason for each size |
| `design` | the xschem leaf schematics, written from the device lists by `tools/schgen.py` |
| `spice` | `argyle_core.spice`, the core above the leaves |
| `bench` | ngspice block benches, the loop bench script `argyle_bench.py`, its phase-error measurement, and behavioural fixtures used only while the loop was first closed |
| `signoff` | `argyle.toml`, the locked `argyle.limits.toml`, and `pending` |
| `tests` | tests of the phase-error measurement and of the schematics, test cases, and planted faults |
| `doc` | datasheet, design review, notes on design failures, plots |
| `tools` | schematic writer, plot scripts, ring mode analysis, CPU tally |
