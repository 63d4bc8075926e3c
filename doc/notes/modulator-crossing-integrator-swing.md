# modulator: false integrator swing at ss, -40 C, passives low

The first modulator run at the crossing ss_cold_rclow (ss, 1.62 V, -40 C, resistors and capacitors low) peaked at 0.337 V on v1 and 0.789 V on v2, against ranges of 0.3 V and 0.6 V, while density_diff held at 0.504. The ripple of both integrators about their means was more than twice that at ff_hot_lv_rchigh.

That run used the deck's earlier transient settings, the default time step and tolerance, under which the comparator can take the wrong sign and each wrong decision sets off an excursion of both integrators. Run again with the 20 ns step and reltol of 1e-4 that the modulator testbench now holds, the same crossing peaks at 0.292 V on v1 and 0.447 V on v2, inside both ranges, with density_diff at 0.500. No circuit change was needed.
