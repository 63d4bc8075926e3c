# cbuf_core layout: dummies beside lone fingers seen as extra devices

MP has an odd number of unit fingers, so some rows of the L=16 array end in a lone finger whose drain is outermost. The first drawing gave the dummy beyond such a finger its gate on vdd and both sides on that drain. LVS failed with 14 pfet_01v8_lvt in the layout against 11 in the schematic, because it drops a dummy only when every terminal is on one net, and an off transistor from each of those drains to itself remained.

The gate of a dummy beside a lone finger is now tied to that drain as well (finger_row in layout/kit.py), and LVS matched 21 devices. The lone fingers are placed so that sp1 and sp2 carry one such dummy each and ib the other two, which keeps the two drain-source nodes equally loaded.

In the cascode core the same dummies sit beside the lone fingers of XMP1, XMP2, XMR1 and XMR2, three on pp and three on pn.
