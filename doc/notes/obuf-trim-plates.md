# Off trim plates of obuf floated

The duty-trim banks of obuf have the structure of the ring's band banks: each MIM unit on a ramp node (na, nb) reaches vss through an NMOS switch on trimK or its complement. In every code five of the ten plates are off, and with nothing else on them they followed the rail-to-rail ramp through their capacitors and were clamped by the switches' drain junctions, as in the ring (doc/notes/ring-band-plates.md).

Each plate now has a PMOS hold to its ramp node, gated by the same bit as its switch, so an off plate follows the ramp with no DC across its capacitor. The holds are 0.42 um for the three smallest units and 0.84 and 1.68 um for the two largest.

The trim bench at tt (schematic, `signoff sim signoff/argyle.toml trim --corner tt`) gave the figures below, before from CI's last whole run.

| Figure               | Before | With holds |
|----------------------|--------|------------|
| trim_range_800_pct   | 6.22   | 6.18       |
| trim_step_800_pct    | 0.502  | 0.469      |
| trim_range_400_pct   | 6.39   | 6.23       |
| trim_step_400_pct    | 0.469  | 0.466      |
| least_step_800_pct   | 0.368  | 0.380      |
| least_step_400_pct   | 0.403  | 0.383      |
| edge_ps              | 63.74  | 63.78      |
