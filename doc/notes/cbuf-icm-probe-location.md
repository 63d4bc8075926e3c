# cbuf: Tian probe between node common and its sink sees no loop

A probe placed between node common and the sink devices returned a loop gain near zero. The input common-mode loop closes entirely inside the transistors above node common (MF source, fold node, MN gate, MN drain), so the sink is only the node's load and that wire does not carry the loop.

The probe of cbuf_icm now breaks both gate lines of MN1 and MN2 (fold2 to MN1, fold1 to MN2) with matched probes driven in common mode. MN1 and MN2 are switched off with m = 1e-9 and rebuilt in the bench, so the bench must follow any size change of MN. The loop then shows 26 to 28 dB at DC and a margin of 94.6 to 96.0 degrees at a crossover of about 2 MHz over the five corners.
