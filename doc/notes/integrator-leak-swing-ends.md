# integrator leak: C1 nodes below 10 MOhm at the swing ends

The leak testbench, with every block attached and the bit held either way, gave a differential resistance on the C1 nodes of 7.85 MOhm at ff_hot and 1.22 MOhm at fs_hot with v1 held at 0.3 V and the drawn buffer core and DAC extracted (10.0 and 1.51 MOhm on the schematic), against 10 MOhm. At the centre of the swing the same nodes held about 29 MOhm at fs_hot, and the C2 nodes hold 5.5 MOhm or more at every corner and swing.

## Cause

The sense pairs of the buffer's output common-mode loop (XMS1 to XMS4) ran in weak inversion, so 0.15 V on each output was beyond their linear range and the loop lost most of its gain there. The C1 common mode then rose by 0.08 to 0.1 V, to 0.92 V at fs_hot and 1.12 V at ff_hot, and the upper node came within 0.02 V of the source of the buffer's PMOS output cascode (XMQC1, XMQC2) at fs_hot.

## Attempts

1. Sense pairs in strong inversion (XMS1 to XMS4 at W/L = 1/4; 2/2 was also run). The C1 nodes read 2.78 MOhm at fs_hot on the schematic (1.43 MOhm with 2/2), and the loop gain of the common-mode feedback fell from 51 to 37 dB. Not kept.
2. Degenerated sense pairs, kept. Each pair's tail is split in two 2.5 uA halves joined by an 80 kOhm resistor (XRD1, XRD2), so a pair stays linear over about 0.2 V; XMU supplies 3.3 uA of the current that XMS2 and XMS4 draw, so XMD carries only about the trim current and the pairs stay near balance. Without XMU the degenerated pairs had to run 0.3 uA out of balance to deliver the trim current, which lifted the common mode by 0.08 to 0.16 V (resistor of 200 kOhm, schematic) and cost more than the degeneration gained. With XMU the C1 common mode at mid-swing sits within -12 to +16 mV of vdd/2 at the five corners and no longer moves at the swing ends. Schematic, leak bench: 27.0 MOhm at ss_cold, 31.4 at sf_cold, 40.0 at tt, 40.8 at ff_hot and 2.89 at fs_hot. With the buffer core and the DAC extracted, 39.2 MOhm at ff_hot and 3.29 MOhm at fs_hot. The loop gain of the common-mode feedback went from 56.9 to 52.4 dB and its phase margin from 61.3 to 73.1 degrees at tt, HD2 at tt from -90.5 to -90.3 dBc (extracted), and the worst CMRR of the 30 samples at tt from 51.0 to 50.9 dB. Power rises by 5 uA.
3. Rebalancing the output stack at fs_hot, on the schematic, not kept. Lowering vcn (XMB6 W from 1 to 2) and raising vcp (XMB4 W from 0.8 to 0.95) gave 8.4 MOhm at fs_hot, but HD2 at tt fell from -90.6 to -81.9 dBc, because MF and MO then run with 0.15 V instead of 0.26 V across them. The smaller step (XMB6 W 1.4) gave 5.1 MOhm for -87.1 dBc. Doubling the width of the PMOS output cascodes in the core as well (XMQC1, XMQC2 at 160/2, with XMB6 W 2.4 and XMB4 W 0.95 to 1.1) reached 10.0 to 10.7 MOhm on the schematic, about 8.5 MOhm once extracted at the ratio seen at ff_hot and fs_hot, with the HD2 loss of the lower vcn.

## Why fs_hot stays short

At fs, 1.62 V and 85 C the output branch has about 0.52 V between the buffer's node common and the top of the output cascodes' headroom: node common sits at V_X plus a gate difference, about 0.37 V, because the input resistors carry MN's current (the architecture's first buffer rule); the output sources XMQ1 and XMQ2 need 0.41 V, because every source that feeds the C1 nodes runs at gm/I of 5 /V or less for noise (tsushuntmod architecture, section 3); the PMOS cascodes need 0.17 V, the NMOS cascodes 0.085 V and the output mirror 0.075 V. A 0.3 V differential swing takes 0.3 V of it and leaves 0.22 V for the margins of four devices, so at the swing ends each cascode runs with a gain of 10 to 30 instead of 50 to 100. Taking that room from MF and MO costs HD2 (attempt 3). The row leak1 stays in the pending list with its best figure.
