# cbuf: output mirror gain error from unequal drain voltages

The output mirrors MO1 and MO2 copied the folded diodes MF1 and MF2, whose drains sit at their gates (about 0.53 V above node common), while the MO drains sat about 0.2 V above it under their cascodes. Drain-induced barrier lowering in the weak-inversion nfet_01v8_lvt (L = 2 um) made MO carry 7 % less than MF, which is a current gain of 0.93.

Each MF now sits under its own cascode (XMFC1, XMFC2) driven from vcn, so MF and MO see the same drain voltage and the mirror error dropped below 0.1 %. The operating-point check of the cbuf_step fixture showed it.
