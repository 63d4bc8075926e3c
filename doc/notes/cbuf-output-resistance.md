# cbuf: differential output resistance below 10 MOhm

With W/L = 20/0.5 cascodes on both output branches and the PMOS sources at Vds = 0.42 V (close to their Vdsat of 0.33 V), the differential output resistance came out near 7.5 MOhm. The current gain into C1 at 1 kHz was 0.91 because the 40 pF load is only 4 MOhm there.

The output cascodes are now W/L = 80/2, and the PMOS cascode bias diode was narrowed so the sources get about 0.46 V. The gain at 1 kHz rose to 0.98 (about 20 MOhm). cbuf_cmrr showed it through its printed gain_dd.
