# modulator: 288-cycle transient over its 4 minute budget

The first modulator transient took 7.5 minutes of one thread for 288 cycles at tt, against 4 minutes. A 30-cycle profile (three runs side by side) took 78 s with every block, 14 s with the trim DAC left out and 38 s at reltol=1e-3 instead of 1e-4. The trim array was most of the cost: its 63 units of four series devices each had three nodes of their own, 189 nodes carrying nanoamperes that the solver had to converge at every step.

The units of each trim bit now share their series nodes (four rows of parallel devices a bit), which keeps the unit currents and the DNL as they were (code 31 to 32 step 25.96 nA against 26.04 nA, tt) and cut the profile to 46 s. The sign-off configuration also runs at ngspice's default reltol of 1e-3 (25 s). With the machine otherwise idle, each 288-cycle transient now takes 201 s and 217 s at tt.

The wrong comparator decisions described in the note on them were cured by holding the time step to 20 ns and reltol to 1e-4 in the modulator testbench. That costs the budget. With the buffer core and the DAC extracted, one 288-cycle transient took 715 s of one thread at tt (ngspice's rusage, the +50 mV run, with other simulations running on the other cores), three times the 4 minutes allowed. Looser settings either let the comparator take the wrong sign or let the retiming flip-flop change state at the rising edge, so the figures would not be true. The budget is not met and stands in the pending list.
