# modulator: wrong decisions and flip-flop upsets at the default time step

At ngspice's default tolerance and time step, the modulator transient let the comparator take the wrong sign on inputs of up to 0.48 V (9 of 97 decisions at tt and 2 of 94 at ff_hot, in 100-cycle runs). A few times in every 288-cycle run the retiming flip-flop also changed state at the rising clock edge, where it must hold. Each wrong decision set off an excursion of both integrators (v1 0.316 V and v2 0.687 V at ff_hot), and each upset moved half a cycle of DAC charge into the neighbouring bit, so the counted ones no longer matched the charge fed back.

The first time step after a clock edge spanned the StrongARM's regeneration and the switching of the latches, so the solver could settle them on the wrong side. A maximum step of 20 ns removed the wrong decisions but not the upsets (six in the two 288-cycle runs at ff_hot). With reltol=1e-4 as well, a 100-cycle run at ff_hot had neither, at about twice the run time. The overload testbench uses both settings. With the step alone, the overload run at tt read a recovery of 25 cycles, against 18 with both. The 100-cycle loop runs at tt and ff_hot, with each decision compared against the sign of v2 at its clock edge, showed both faults.
