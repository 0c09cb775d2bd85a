# cp preset leak

## 1. Failure

With vc_preset low, the PMOS of the preset transmission gate had its gate and its source (the divider tap ptop, pulled to vdd while the divider is off) both at vdd. At the ff process, 125 C and 1.71 V it passed about 0.55 uA into vctrl, and 1.2 uA with vctrl at 0.45 V, against the 1 nA that the static phase error budget allows. No sign-off corner pairs the fast process with high temperature, so the corner runs did not show it.

## 2. Fix

The preset switch is one NMOS (XMTN, W = 32 um, nf = 8) and the PMOS and its gate inverter are removed. While vc_preset is low the NMOS gate is at vss and both of its terminals are at least 0.45 V above it, since ptop sits at vdd and vctrl stays inside the control window. Its subthreshold current is then about four decades below that of a device at zero gate-source voltage. The preset level (about 0.85 V at 1.8 V) is low enough for the NMOS alone to pass it at ss_hot with 0.3 V of overdrive.

## 3. Result

The leak testbench holds vctrl at 0.45, 0.85 and 1.25 V with the pump idle, first enabled with no up or dn and then disabled, and prints the largest magnitude of the current into vctrl (`leak_na`). The figures below come from `signoff sim CONFIG leak --corner C --at temp=-40,125 --at vdd=1.71,1.89` (schematic, code 9). The two pump states read the same current to four digits.

| Corner | -40 C, 1.71 V (nA) | -40 C, 1.89 V (nA) | 125 C, 1.71 V (nA) | 125 C, 1.89 V (nA) |
|---|---|---|---|---|
| tt | 0.0020 | 0.0019 | 0.103 | 0.103 |
| ss_hot | 0.0020 | 0.0019 | 0.103 | 0.103 |
| ff_cold | 0.0020 | 0.0019 | 0.102 | 0.103 |

What is left at 125 C flows out of vctrl and barely changes with the process corner or with vctrl, so it is the reverse current of the drain junctions on vctrl rather than channel leakage. The same testbench with the former transmission gate reads 1185 nA at vctrl 0.45 V and 555 nA at 0.85 V (ff, 125 C, 1.71 V, schematic).

## 4. Preset time

The preset testbench asserts vc_preset at 10 ns with vctrl at 0 V, the power-up state, and prints the time until vctrl is within 5 mV of its final level, once into 28.7 pF alone (C1 plus C2) and once into the filter with the ring bias (schematic, code 5, `signoff sim CONFIG preset --corner C`).

| Corner | Level (V) | preset_bare_ns | preset_filter_ns |
|---|---|---|---|
| tt | 0.875 | 111 | 1095 |
| ss_hot | 0.847 | 151 | 1509 |
| ff_cold | 0.898 | 80 | 744 |

The filter time is set by R C1, since vctrl follows the tap within a few percent of the difference across R.
