# vbias noise in the jitter budget

## 1. Failure

With the ring stage scaled by 1.5 in width, bench model at tt gave jitter_rms_ps = 33.2 ps against the specification's 12 ps, and vbias alone gave jitter_bias_ps = 33.0 ps (`signoff sim build/dev/jitter.toml jitter --corner tt`, schematic ring, previous bias). The estimate locked in band 6 at vctrl = 0.884 V, with bias gains of 2187 MHz/V from vtail and -2614 MHz/V from vtailp.

## 2. Cause

A scratch .noise run of vbias alone at the lock level, with the ring's gates held and the output weighted by the two bias gains, gave the shares below at 1 MHz (schematic, tt).

| Device                        | Share at 1 MHz | Of which flicker |
|-------------------------------|---------------:|-----------------:|
| XMND, foot diode 6.24/0.3     |         60.2 % |           58.5 % |
| XMNC, copy to the header      |         22.1 % |           21.4 % |
| XMNF and XMNZ, supply floor   |         12.6 % |            7.9 % |
| XMPV and XMPC, summing mirror |          3.6 % |            0.6 % |

The diode's own gate noise reaches vtail directly, so its gate area sets the relative noise of all nine ring feet at once. Through XMNC the same noise also moves the nine headers the same way. The floor mirror ran in weak inversion at 12.8 uA with no degeneration.

## 3. A longer diode does not track the ring

A longer foot diode of the same W/L (24.96/1.2) cut its noise at 1 MHz by about eight, but it does not track the 0.3 um ring foot. Scratch DC runs compared the current of a 48/0.3 foot (drain at 0.4 V) on vtail against the previous bias at the same vctrl. Normalised at 27 C, a diode only 0.45 um long moved that current by -6.6 % at -40 C and +8.1 % at 125 C, and a 1.2 um diode by about 12 % each way. The kit's 0.3 um device has a short-channel threshold with its own temperature slope, so the diode must be built of 0.3 um devices.

A series stack of 0.3 um devices keeps that threshold. An eight-device stack stays within 2.5 % of the previous bias from -40 to 125 C and over the supply (same scratch runs), and its gate area is 144 um2 against 1.9 um2.

## 4. Attempts

Each attempt is listed in the table below with the bench results. jitter_rms_ps and jitter_bias_ps are from `signoff sim build/dev/jitter.toml jitter --corner tt`, the lag from `signoff sim signoff/argyle.toml bias_step --corner ss_hot`, and the power is that of vbias alone at tt, 1.80 V and vctrl = 0.884 V from a scratch DC run. The ring's layout was taken into the configuration during this work, so the ring column says which ring each run used.

| Attempt | Ring      | jitter_rms_ps | jitter_bias_ps | lag_deg at ss_hot | Power (mW) |
|---------|-----------|--------------:|---------------:|------------------:|-----------:|
| 0       | schematic |         33.23 |          33.05 |              3.68 |      0.559 |
| 1       | schematic |         10.38 |           9.75 |              3.86 |      0.598 |
| 2       | schematic |         10.24 |           9.48 |                   |      0.584 |
| 2       | extracted |          8.88 |           8.15 |              3.30 |      0.584 |
| 3       | extracted |         10.07 |           9.42 |              2.30 |      0.598 |

Attempt 1 replaced the foot diode by eight 60/0.3 devices in series and its copy by four 30/0.3 devices. The floor mirror got 14 kohm in each source, taken from its supply resistor, so the floor's total resistance and drift stay as they were while its noise falls by about ten. The V-to-I, the floors and the threshold reference were scaled by 1.5 in current and the summing copy cut from 2.6 to 1.73, so the summing diode carries 1.5 times the current at a higher overdrive (9/0.75 and 15.6/0.75).

After attempt 1 the noise left is mostly white: the summing diode and its copy (about 35 % of the integrated estimate in the scratch run), the header diode (about 10 %) and the channel noise of the lower stack segments. It falls only with more current or a higher overdrive. Attempt 2 added a 0.5 pF MIM capacitor across the V-to-I's degeneration resistor, a zero near 45 MHz that gave back about 0.7 degrees at 2 MHz in a scratch AC run, and spent it on a six-device copy stack (45/0.3) and a 1.5 um summing mirror at higher overdrive (10/1.5 and 17.3/1.5). On the schematic ring this gained only 0.27 ps. With the extracted ring it reached 8.88 ps, but ring_drift rose from 4.74 % (attempt 1) to 7.20 % at tt and to 10.59 % at ff_cold, which misses the specification's 10 %. The longer copy stack and the slower summing mirror changed how the header current follows temperature and supply. Attempt 3 is attempt 1 with the capacitor alone, which keeps attempt 1's tracking and adds lag margin.

## 5. Fix

Attempt 3 is the design. The table below gives its figures with the extracted ring.

| Figure                        | tt    | ss_hot   | ff_cold | Limit     |
|-------------------------------|------:|---------:|--------:|-----------|
| jitter_rms_ps                 | 10.07 |          |         | 12        |
| jitter_bias_ps                |  9.42 |          |         |           |
| bias_step lag_deg             |       |     2.30 |         | 6, 4      |
| ring_drift drift_max_pct      |  4.73 |          |    8.06 | 10        |

The ff_cold drift comes from a scratch rerun of the drift testbench's own deck with this bias in place of attempt 2's. Bias_step at tt and ff_cold and the ring testbench were run with attempt 2 (tt 2.54 and ff_cold 2.21 degrees, ring range_low 250.8, 198.6 and 316.7 MHz and range_high 1062.6, 854.3 and 1318.2 MHz at tt, ss_hot and ff_cold, band_reach 27.6, 24.9 and 29.3 %), whose DC curves differ from attempt 3 by under 3 % in scratch runs. They were not repeated for attempt 3.

The capacitor raises the bias gain at 50 MHz from about 0.57 to about 0.8 of its DC value (scratch AC runs at ss_hot with 15 and 20 um plates), which passes more of the reference ripple on vctrl to the ring.

## 6. Remaining issues

- ring_drift at ss_hot gives no value with the extracted ring, with attempt 1 and also with the previous bias in a scratch rerun of the same deck, because ph0 stops crossing mid-supply after release at one of the three temperatures. This belongs to the ring or its testbench, not to the bias.
- jitter_bias_ps is still the largest term. The rest is white noise of the summing mirror, the header diode and the stack segments, which falls only with more current than the plan's 0.6 mW or a higher overdrive in the header diode.

After the MIM unit of the band bank grew to 2 um by 2.4 um, the copy to the foot diode was raised from 15.6 to 16.1 um (1.79 times), so that the band search finds a band at N = 16 at ss_hot and at N = 8 at ff_cold (doc/notes/ring-band-plan-extracted.md). CI's whole run then gave jitter_rms_ps = 9.99 ps at tt, 9.38 ps of it from vbias, and bias lags of 1.56, 2.24 and 1.32 degrees at tt, ss_hot and ff_cold (extracted ring).
