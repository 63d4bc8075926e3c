# integrator leak: C1 nodes below 10 MOhm at the swing ends at ff_hot and fs_hot

The leak testbench, with every block attached and the bit held either way, gave a differential resistance on the C1 nodes of 7.85 MOhm at ff_hot and 1.22 MOhm at fs_hot with v1 held at 0.3 V and the drawn buffer core and DAC extracted (10.0 and 1.51 MOhm on the schematic), against 10 MOhm. At the centre of the swing the same nodes hold about 29 MOhm at fs_hot, and the C2 nodes hold 5.5 MOhm or more at every corner and swing.

The sense pairs of the buffer's output common-mode loop (XMS1 to XMS4) run in weak inversion, so 0.15 V on each output is beyond their linear range and the loop loses most of its gain there. The C1 common mode then rises by 0.08 to 0.1 V, to 0.92 V at fs_hot and 1.12 V at ff_hot. The upper node comes within 0.075 V (fs_hot) and 0.17 V (ff_hot) of the source of the buffer's PMOS output cascode (XMQC1, XMQC2), and within 0.085 V of the source of the DAC's PMOS cascode (XQ1p, XQ1n) at fs_hot. Split by block on the schematic at fs_hot, the buffer leaves 2.0 MOhm and the DAC 6.1 MOhm.

This is not fixed yet. The C1 common mode must hold at the swing ends and sit lower at 1.62 V, because the DAC keeps 50 MOhm only up to 0.93 V at fs_hot. The row leak1 stands in the pending list.

Sense pairs in strong inversion were tried once and not kept. With XMS1 to XMS4 at W/L = 1/4 the C1 nodes read 2.78 MOhm at fs_hot (2/2 gave 1.43 MOhm), but the CMFB loop gain fell from 51 to 37 dB. The output window itself is narrow at 1.62 V. The NMOS cascodes XMNC need the outputs above about 0.7 V (vcn sits 0.81 V above node common), and the PMOS cascodes XMQC need them below about 1.0 V (vcp comes from a PMOS diode), so a 0.3 V swing has almost no room at fs_hot. A fix must widen that window, for example by biasing vcp from the fold nodes' level instead of a PMOS diode.
