# cbuf: CMFB phase margin lost to the larger trim devices

The CMFB trim devices XMR1 and XMR2 and their diode XMD grew from W/L = 2.5/4 to 5/8 so that their mismatch would fall within the buffer's CMRR budget. That put four times the gate area on node cmfb and moved the loop's second pole down by about the same factor, while the crossover stayed near 2.2 MHz. With the loop broken at the leaf port between the CMFB amplifier and the trim gates, cbuf_cmfb read 34.8 deg at tt against the 45 deg row.

The compensation capacitors XCC1 and XCC2 on the outputs grew from 1 pF to 3.2 pF (MIM 40 by 40 um). The crossover fell to about 1 MHz and the phase margin reads 56.8 to 66.9 deg over the five corners. The bench used before the split had rebuilt the trim devices at their old size around its probe, so it could not have seen this. The loop benches now join the two leaves themselves and break the loop at a port, and a test checks that they join every other port as cells/cbuf.spice does.

The larger capacitors also take a larger share of the differential output current. Seen from the two outputs in series, they add 1.6 pF across the 40 pF of C1, so cbuf_step and cbuf_cmrr, which measure the current that reaches C1, read a current gain of 0.956 at tt where it was 0.982. With the outputs held at their common mode the buffer's differential current gain is 0.9999 (operating points at 0 and +-1 uA of pin current, tt), so nothing is lost. The first integrator simply integrates on 41.6 pF, and the loop's k2/k1 rises by the same 4 %.
