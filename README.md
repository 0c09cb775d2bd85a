# argyle-loop

argyle-loop is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 into one 400 to 800 MHz core clock with a trimmed duty cycle, and drives a 200 fF clock-tree load. Its oscillator is a nine-stage multi-path gated ring with 16 capacitor bands, released from a held snapshot of its primary mode. Every analog block is a transistor-level xschem schematic on the kit in `$PDK_ROOT`, and the whole loop is simulated in ngspice.

## 1. Block diagram

```
ref_in -50R- refrx -> pfd -> up/dn -> cp -> vctrl (lpf) -> vbias -> ring[band] -> restore -+-> obuf[trim] -> clk_out (200 fF)
                        ^                                                |                  |        '-> dcd
                        '------------------------------- div[N] <--------+------------------'
              pfd -> lockwin -> early/late                ring taps ph0, ph4, ph5 -> modechk -> mode_ok
```

The divider takes its clock from its own restorer ahead of the duty-trim stage, so trimming never disturbs the loop. The leaves are connected in `spice/argyle_core.spice`. The datasheet is in `doc/datasheet.md`, with the oscillator in `doc/oscillator.md`.

## 2. Results

RESULTS_TABLE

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
