# comp: SR latch straight on the StrongARM outputs failed 1 mV inputs

With the NAND SR latch driven directly by the StrongARM output nodes, 1 mV inputs gave no decision or the state already held in the latch, even at reltol=1e-4. The likely cause is that the latch loads the two nodes unequally depending on its state, and the StrongARM nodes are small enough that this imbalance outweighs a 1 mV input.

Each StrongARM output now drives two minimum inverters before the latch, so both sides see the same load at the start of every evaluation. The comparator decision testbench (1 mV and 300 mV, both signs, common mode 0.6 to 1.2 V) showed the fault.
