# gmint: output cascode cut off at full signal with 15 uA folds

With 15 uA fold sources and 10 uA tails, the output branch carried only about 4 uA at ss, -40 C, 1.62 V. A 0.35 V input moves 4.65 uA, so the PMOS cascode on one side turned off and gm2 fell by 1.5 % at 0.35 V differential.

The fold sources were raised to 20 uA (five repeated units a side), which leaves 3 uA or more in each output branch at full signal. The gm2 sweep testbench of gmint at ss_cold showed the fault.
