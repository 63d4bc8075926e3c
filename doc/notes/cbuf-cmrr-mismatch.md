# cbuf: CMRR limited by mismatch in the positive-feedback core

cbuf_cmrr refers both gains to the currents at the buffer pins, as the buffer's own current CMRR. A common-mode current at the pins enters MN and the fold nodes, and the input common-mode loop moves node common and the fold nodes with the input common mode. Any mismatch between the two sides of MF and MO turns part of that into a differential fold voltage, and the cross-coupled pair, whose differential loop gain is gm_n / gm_p (about 0.9), amplifies it about ten times before MO copies it to the outputs. Because R_inc is high (about 700 kOhm), the pin current is small for a given common-mode voltage, so the ratio of output error to pin current is large.

Three attempts are recorded, all at tt over the 30 fixed-seed samples (45 dB needed).

| Attempt | Change | cmrr_db |
|---|---|---|
| 1 | first cut, MF and MO at W/L = 70/2 | 11.1 to 47.7 dB |
| 2 | MF and MO at W/L = 210/4, PMOS sources at L = 8 | 9.3 to 44.9 dB |
| 3 | as 2, with MF and MO bodies tied to node common (not kept, since it needs an isolated well and did not move the worst sample) | 9.9 to 73.9 dB |

With the servo moved to the outputs (the note on the held DAC current), the design as kept reads 9.4 to 48.8 dB. Every figure in this note divides the output by the common-mode pin current alone. The note on the CMRR figure gives the corrected figure, 37.8 to 67.1 dB for the design as kept. A sensitivity run on the worst sample (1 mV of threshold shift on one device at a time, no other mismatch) gave 0.025 to 0.028 of differential output per unit of common-mode pin current for each of MF1, MF2, MO1 and MO2, ten times more than any other device. The fix must therefore either lower the common-mode signal that reaches the fold nodes or cancel it ahead of MO, and is still open. Referring the common-mode current to the Norton source behind the 20 kOhm resistors would add about 30 dB (R_inc is about 35 times R_in) and would still leave the worst sample near 40 dB.
