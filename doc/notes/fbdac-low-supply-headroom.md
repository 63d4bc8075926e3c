# fbdac: output range at 1.62 V is narrower than the C1 and C2 swing

With gm/I held at 5 /V or less, a PMOS unit needs 0.35 V (tt) to 0.43 V (hot) of Vds and its cascode another 0.15 V, so the top of the range in which each node keeps 50 MOhm lies about 0.6 V below vdd. At 1.62 V this is 1.12 V at ss_cold, 1.11 V at sf_cold and only 0.93 V at fs_hot, where the NMOS side also limits the bottom to 0.65 V. The nodes are specified up to 1.2 V.

Wider lvt cascodes (W=32 L=2) with a smaller resistor drop gained about 0.04 V and are kept. No further fix exists inside the block without raising gm/I, so the C1 and C2 common mode must sit near 0.8 V for the DAC to hold 50 MOhm at low supply. This is not met yet. The output resistance sweep of the DC testbench at ss_cold, sf_cold and fs_hot showed it.
