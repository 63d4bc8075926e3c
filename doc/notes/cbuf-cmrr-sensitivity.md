# cbuf: CMRR sensitivity of the cascode core

A common-mode current at the pins passes MN, MC and MD on both sides alike and reaches the C1 nodes, where the output common-mode loop takes it back through the CMFB trims XMR1 and XMR2 and their cascodes XMPC1 and XMPC2. A mismatch there splits the correction unequally between the two nodes and turns it into a differential output. A one-sigma run, one device at a time, puts the RSS of b/a at 0.00110, against the budget of 0.003 that the tsushuntmod architecture sets in section 3. The trims give 93 % of the variance and their cascodes 7 %. The devices that carry the pin current itself (MN, MC, MD and R_s) give 7e-7 or less each, about a thousandth of the trims.

## Method

Each run starts from the cbuf_cmrr deck at tt on the schematic with no mismatch and moves the threshold of one device by its own sigma, A / sqrt(W L). A is 3.356 mV um for nfet_01v8, 5.456 for nfet_01v8_lvt and 10.89 for pfet_01v8_lvt. The buffer has no plain pfet_01v8 (5.856 mV um in the kit). The threshold is moved through the device's own delvto, the instance parameter through which the kit applies its mismatch, with an alter line ahead of the two drives. Both polarities lose overdrive (NMOS threshold up, PMOS threshold magnitude up). Each res_high_po gets its body resistance raised by 2.06 % um / sqrt(W L), the kit's body coefficient, through its length. b/a is then solved from the two drives with split and separate of scripts/measure.py, as the cmrr_db figure solves it.

Without mismatch the deck reads b/a = -0.00025 (72 dB), because the DAC held at one level leaves the two halves at slightly different operating points. Holding the other level flips its sign. Each device's share below is its run less this value.

A series gate source of the same size was tried first and is not used. It gave the trims 0.00129 each and an RSS of 0.00185, because in the kit's model a threshold shift moves the trim's drain current less than the same gate shift does (37.2 nA against 51.5 nA for 4.09 mV between XMR1 and XMR2 at this bias).

## Result

The table below lists b/a per own sigma, largest first. b/a is real within 0.5 % for the four leading devices, and the two devices of each pair give opposite signs.

| Device | W/L (um) | Sigma | b/a per sigma | Share of variance |
|---|---|---|---|---|
| XMR1, XMR2 | 10/16 | 0.861 mV | 0.000746 each | 46.4 %, 46.3 % |
| XMPC1, XMPC2 | 100/1 | 1.089 mV | 0.000207, 0.000209 | 3.6 % each |
| XMP1, XMP2 | 20/16 | 0.609 mV | 0.000028 each | 0.06 % each |
| XNC | 10/4 | 0.531 mV | 0.0000024 | |
| XPA, XNRM, XPV, XNR, XMRR | | 0.84 to 2.72 mV | 0.0000010 to 0.0000015 | |
| XMC1, XMC2 | 400/0.5 | 0.386 mV | 0.00000066, 0.00000043 | |
| XMD1, XMD2 | 150/3 | 0.257 mV | 0.00000054, 0.00000033 | |
| XMS1 to XMS4 | 20/1 | 1.220 mV | 0.00000043 to 0.00000047 | |
| XMT1 to XMT4 | 20/4 | 0.375 mV | 0.00000003 to 0.00000051 | |
| XMN1a to XMN2b | 800/0.5 | 0.273 mV | 0.00000020 to 0.00000032 | |
| XRS1, XRS2 | 5.73/6.7 | 0.33 % | 0.00000015 each | |
| XMDa to XMDd | 10/16 | 0.861 mV | 0.00000008 to 0.00000009 | |
| every other device of cbuf_core and cbuf_bias | | | 0.0000010 or less | |
| RSS of 73 devices | | | 0.00110 | |

The CMFB sense pairs (XMS, XMT, XRD) and the replicas of the input common-mode loop (XMRR, XNR, XNRM, XPV) act on both trims through node cmfb and vc, so their own mismatch moves the two sides together and stays near 1e-6. The clamps (XMA, XMK, XPK), the choppers and the start-up devices give 1e-7 or less.

## Against the mismatch samples

`signoff sim signoff/tsushuntmod.toml cbuf_cmrr --corner tt --schematic` read cmrr_db of 50.4 to 94.1 dB over the 30 fixed-seed samples. Their b/a has an rms of 0.00108, against the RSS of 0.00110, and the worst sample (0.00303) lies at 2.8 times the RSS. The shares add linearly over a whole sample. The table below compares the measured b/a of five samples with the nominal -0.00025 plus each device's share scaled by that sample's own delvto, read from the same sample's deck (transistors only).

| Sample | b/a measured | b/a from the shares | cmrr_db |
|---|---|---|---|
| 20 | 0.00303 | 0.00305 | 50.4 |
| 1 | -0.00105 | -0.00105 | 59.6 |
| 3 | 0.00108 | 0.00117 | 59.3 |
| 7 | 0.00110 | 0.00113 | 59.2 |
| 2 | 0.00015 | 0.00017 | 76.2 |

## What was run

The nominal run and one run for each of the 64 transistors and 9 res_high_po resistors of cbuf_core and cbuf_bias, on ngspice directly with the deck and cells that `signoff sim` wrote for cbuf_cmrr at tt (schematic, sample 1 with the kit's mismatch switched off), and the 30-sample run above. The gate-source runs covered the same transistors. Other corners, the extracted core, the resistor heads and the mismatch of the bias block, gmint and fbdac were not run.

The one-sigma runs were driven by a study script kept outside the project, which reused split and separate of scripts/measure.py. That script has no tests of its own, so the table is a design study and no row rests on it.
