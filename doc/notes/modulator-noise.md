# modulator noise: SNDR 66 dB against 78 dB

The sndr bench fits the model to each corner's block runs and adds the front end's noise from ngspice .noise. It gave an SNDR of 65.6 to 66.2 dB at -6 dBFS over the five corners (sign-off run, buffer core and DAC extracted), against 78 dB. Without the noise the same records read 91.6 to 93.9 dB, so the loop, its leaks and its distortion are not the limit. The input-referred noise averaged over the band is 317 to 332 nV/rtHz, six times the 52 nV/rtHz of the noise budget (tsushuntmod architecture, section 4).

## Cause

A device-by-device split of the .noise run at tt, referred to the shunt, shows two groups.

| Source | 100 Hz | 1 kHz | 10 kHz |
|---|---|---|---|
| buffer core (MF, MO, MP, MQ, MN, both sides) | 546 nV | 194 nV | 143 nV |
| bias block (DAC leg and input mirror) | 823 nV | 314 nV | 123 nV |
| DAC NMOS reference and tail | 352 nV | 139 nV | 64 nV |
| DAC PMOS sources | 116 nV | 51 nV | 34 nV |
| input resistors | 26 nV | 26 nV | 26 nV |

The budget counted the buffer's drain and output sources at gm/I of 5 /V or less, 1.1 pA/rtHz. It did not count the folded diodes MF and the output mirrors MO, which carry the signal and run in weak inversion at gm/I near 20 /V. Their noise current reaches C1 without gain, about 3.5 pA/rtHz in all at the white floor (143 nV/rtHz at the input), and their flicker noise sets a 1/f corner near 1 kHz. MF's transconductance is one of the two terms of R_ind = 1/gm_n - 1/gm_f, so it cannot be lowered alone.

The second group is the reference of I1. The bias block's W = 1 um, L = 4 um units and the DAC's NMOS units have a high flicker density, and their noise changes the size of the steered current. With the bit held, .noise counts it as input noise at full scale. In the loop the bit stream multiplies it, so its white part stays whole and its 1/f part reaches the band only in proportion to the signal. The model applies it that way (model/loop.py, dac_noise), and the benches print the two groups separately.

## Attempts

Each was run on copies of the schematics at tt with the sndr, cbuf_rin and cbuf_lin benches (schematic, the drawn blocks not redrawn). None was kept. The sign-off figure stays with the drawn core.

1. MF and MO at four times the gate area (W 420 um, L 8 um, the same W/L), for flicker. SNDR 67.8 dB, band noise 225 nV/rtHz, R_ind 274.5 Ohm and HD2 -91.2 dBc unchanged.
2. Attempt 1 and every W = 1 um, L = 4 um unit of the bias block at W = 4 um, L = 16 um. SNDR 70.1 dB. The reference of I1 alone would now allow 77.0 dB, and the buffer alone 71.0 dB.
3. Attempt 2 with MN and MF, MO at twice the length (MN L 4 um, MF and MO L 16 um), for a lower gm at the same current. SNDR 70.1 dB (202 nV/rtHz), R_ind 450 Ohm, HD2 -83.7 dBc. The lower gm of MF and MO is offset by MP, MQ and the resistors, and HD2 is lost.

## Why 78 dB stays out of reach

At the white floor alone the buffer core gives 143 nV/rtHz, which limits the SNR at -6 dBFS to 75 dB even with no flicker noise at all. Reaching 78 dB with the other sources needs the core below about 90 nV/rtHz and no 1/f corner in the band. That asks for a change of the buffer's architecture, such as chopping the core around MN, MF and MO and a fold whose -1/gm device does not carry the full signal current at high gm/I, and it changes the drawn core. The sndr row stays in the pending list with its best figure, and the change is left to a reviewed revision of the plan.
