# cbuf: cascode core, headroom and noise by device

The buffer conveys MN's current to C1 through the crossed cascode MC and a second cascode MD. MN1's gate is MC2's source (xn) and MN2's gate is MC1's source (xp), so R_ind = R_s + 1/gm_n - 1/gm_c per side. MN and MC sit in isolated p-wells with each body on its own source and carry one current, so their 1/gm terms nearly cancel and R_s sets most of R_ind. No diode or mirror carries the signal. The PMOS sources MP (5 uA) and the CMFB trims MR (2.5 uA) feed the C1 nodes, the output CMFB holds the C1 common mode through the trims, and the input common-mode loop moves MC's gates (vc) until the trims carry their nominal 2.5 uA, which holds MN's current at 7.5 uA. The choppers are in place and held in one phase.

## Choices

MN's current is set by the ±5 uA step of the buffer_settle row, not by R_ind. At 5.5 uA the low side of the step ran at 0.5 uA and the crossed node settled in 400 ns. At 7.5 uA the low side keeps 2.5 uA and the step settles in 133 to 199 ns over the corners (schematic). More current costs headroom, because V_X = I_MN R_in and MN's Vgs both rise.

MN is two W=800 L=0.5 halves (W/L 3200) for the lowest Vgs that the window allows. L=0.5 gives a smaller crossed-node capacitance than L=1 at the same W/L. MC is half MN's width: in weak inversion its gm follows the current, not the width, and the halved gate area on the crossed node gave 40 ns of the step. At twice MN's density MC's 1/gm exceeds MN's by 120 to 260 Ohm over the corners, so R_s is about 450 Ohm and R_ind reads 212 to 381 Ohm.

The second cascode gate vd comes from a follower of vc (XMCD), so MC keeps its Vds when the shunt's common mode moves the pins. In an earlier sizing a replica fed from a fixed stack made R_ind move by 80 Ohm over +-50 mV of common mode and HD2 read -87 dBc at tt. With the follower, R_ind moves by 3 to 6 Ohm over the same range.

## Headroom table

`make headroom` runs benches/headroom.sp on the schematic at the three 1.62 V corners with the shunt at -60 and +60 mV, v1 at -0.3, 0 and +0.3 V (each C1 node at both ends of its range) and the bit at both levels, and scripts/headroom.py prints each device's smallest Vds - Vdsat over the cases in which it carries current. The figures below are from that run of the final netlists on revision ac02e47 (schematic, sign-off corner headers with the resistors at each corner's own value, mV).

| Device | ss_cold | sf_cold | fs_hot |
|---|---|---|---|
| XMN1a, XMN1b, XMN2a, XMN2b | 374 | 320 | 221 |
| XMC1 | 62 | 66 | 52 |
| XMC2 | 62 | 66 | 54 |
| XMD1 | 61 | 61 | 46 |
| XMD2 | 64 | 68 | 55 |
| XMP1, XMP2 | 62 | 62 | 62 |
| XMR1, XMR2 | 65 | 64 | 64 |
| XMPC1, XMPC2 | 164 | 205 | 78 |
| fbdac XP1a to XP2d | 71 | 74 | 51 |
| fbdac XQ1p, XQ1n | 117 | 159 | 48 |
| fbdac XT1a to XT1h | 124 | 123 | 69 |
| fbdac XK1p, XK1n | 315 | 270 | 99 |

Every device keeps 50 mV at ss_cold and sf_cold. At fs_hot two devices fall short in one case each, with the shunt at +60 mV and v1 at +0.3 V: XMD1 at the low end of its node (46 mV) and the DAC's PMOS cascode at the high end of the other (48 mV). The window at fs_hot is set by the floor of the stack, V_X + Vgs(MN) + Vds(MC) + Vds(MD), and by the DAC's PMOS stack at the top. MN's own Vds equals the other MN's Vgs, so its 221 mV of margin cannot be moved to the other devices without a level shift in the crossed line. The level shifts worked out by hand (a biased resistor, a PMOS follower, a biased diode) each put 10 to 45 nV/rtHz at MN's gate or did not track MN's Vgs over the skewed corners, and none was simulated. The DAC's cascode drop XRP was shortened from 92 to 70 um to move 10 mV from its units to its cascode.

## Noise by device

The weights of the architecture's sixth rule are R_in + R_ind, about 20.5 kOhm, for a current into a C1 node, and one for a voltage at MN's gate. The table compares that count with the device shares of the noise bench at tt (schematic, input-referred, the chopped estimate of each device and its density at 1 kHz before chopping). The per-device columns were computed once from that run's raw file by a short study with the weights of scripts/measure_noise.py, not by the tested script, which prints the group totals only.

| Device | Current | Count | Chopped estimate | At 1 kHz |
|---|---|---|---|---|
| XMP1, XMP2 | 5 uA at gm/I 5 | 13.2 nV/rtHz each | 12.1 nV/rtHz each | 14.5 nV/rtHz each |
| XMR1, XMR2 | 2.5 uA at gm/I 5 | 9.3 | 8.5 | 10.2 |
| XMC1, XMC2 | 7.5 uA, weak inversion | 7 | 9.5 | 13.4 |
| XMN1a to XMN2b | 3.75 uA each half | 9.9 | 7.4 | 7.9 |
| XRS1, XRS2 | 450 Ohm | 2.7 | 2.6 | 2.6 |
| XMD1, XMD2 | cascode | below 1 | 1.1 | 0.5 |

The core line (noise_core_nv, R_s excluded) reads 24.8 to 32.7 nV/rtHz over the corners against its 50 nV/rtHz budget, from the noise bench of the sign-off configuration on the schematic. MC counts for more than its gate noise alone because its drain current noise also moves the crossed node.

## What was run

The headroom run and the noise bench at every corner, the buffer benches (cbuf_rin, cbuf_lin in both chopper phases, cbuf_step, cbuf_startup, cbuf_cmfb, cbuf_icm) at every corner, cbuf_cmrr and offset over 30 samples at tt, and the modulator at tt, all on the schematic with `signoff sim`.
