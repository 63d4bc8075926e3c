# gmint: unfolded stage missed the output resistance

The unfolded first cut with an L = 1 um pair and L = 2 um PMOS loads gave 3.9 MOhm differential, below the 5.3 MOhm that the second integrator's leak allows. The pair's own output resistance limited it even with the degeneration, and moving the loads to pfet_01v8_lvt made it worse (3.3 MOhm).

The folded cascode with cascoded NMOS sinks now gives 130 MOhm or more at tt, ss_cold and ff_hot. The output resistance testbench of gmint (AC differential current into the outputs at 0.1 Hz) showed the fault.
