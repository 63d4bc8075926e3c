# modulator: 288-cycle transient over its 4 minute budget

The first modulator transient took 7.5 minutes of one thread for 288 cycles at tt, against 4 minutes. A 30-cycle profile (three runs side by side) took 78 s with every block, 14 s with the trim DAC left out and 38 s at reltol=1e-3 instead of 1e-4. The trim array was most of the cost: its 63 units of four series devices each had three nodes of their own, 189 nodes carrying nanoamperes that the solver had to converge at every step.

The units of each trim bit now share their series nodes (four rows of parallel devices a bit), which keeps the unit currents and the DNL as they were (code 31 to 32 step 25.96 nA against 26.04 nA, tt) and cut the profile to 46 s. The sign-off configuration also runs at ngspice's default reltol of 1e-3 (25 s). With the machine otherwise idle, each 288-cycle transient now takes 201 s and 217 s at tt.
