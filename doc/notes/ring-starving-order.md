# Ring: order of the starving device and the gate switch

## Failure

With the header and foot at the rails and the ring_en switches between them and the core, vctrl tuned band 0 by 6.5 % over the control window, while band 15 tuned by 74 %. Raising the tail current raised the ring's power but hardly its frequency in the fast bands.

## Cause

The node between a header and its switch carried the drains of a 48 um header and the source of a 48 um switch. Between transitions the header recharged it, and during a transition the stage drew its charge from that node rather than through the header. In the fast bands, where little charge is moved, the header limited only the average current, so the stage was not starved.

## Fix

The switches were moved to the rails and the header and foot placed next to the core, so that the only node between the tail device and the core is small. Band 0 then tuned from 1079.8 to 1509.9 MHz over the window at tt (ring bench, schematic), and every band's Kvco lies between 0.41 and 0.49 of its mid-window frequency per volt.
