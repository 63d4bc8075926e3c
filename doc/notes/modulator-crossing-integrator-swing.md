# modulator: integrator swing over its range at ss, -40 C, passives low

The modulator bench at the crossing ss_cold_rclow (ss, 1.62 V, -40 C, resistors and capacitors low) kept its gain (density_diff 0.504) but peaked at 0.337 V on v1 and 0.789 V on v2, against ranges of 0.3 V and 0.6 V. The ripple of both integrators about their means more than doubled there (v1 from -0.14 to +0.34 V at +50 mV, against -0.02 to +0.19 V at ff_hot_lv_rchigh). The other extreme crossing, and ss_cold and ff_hot on the same netlists, stay inside both ranges.

Low passives give the largest I1 T / C1, because the tracking bias raises I1 as the resistors fall while C1 is low, and they lower k2/k1 = I2 C1 / (gm2 I1 T) through C1 and the degeneration resistor of gmint. The cold input pair of gmint adds a larger gm, so k2/k1 is lowest at this crossing and the loop runs with a larger ripple. This cause is inferred from the corner dependence and was not isolated in a separate run. The loop constants have not been changed for it, so the case stands in the pending list with its figures.
