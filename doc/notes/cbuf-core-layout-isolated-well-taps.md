# cbuf_core layout: tall fingers in the isolated p-wells beyond the latch-up distance

The first drawing of MN and MC tied each isolated p-well by a single p-tap rail under its fingers, the rail that also carries the source. The fingers are W=20 um, so their upper ends lay about 21 um from that rail, and Magic's full rules flagged 224 places (LU.2.1, N diffusion in deep n-well within 15 um of a P tap). The KLayout deck passed the same layout.

Each hole now has a second p-tap strip above the gate contacts (isolated_mos in layout/kit.py). The strip stops at local interconnect, so the gate and drain wires cross it in metal1, and it needs no wire of its own because it lies in the same p-well as the rail. Both DRC decks then passed.
