# cbuf: CMRR limited by mismatch of the output mirrors

A common-mode current at the pins flows through MN into both fold nodes and reaches MO1 and MO2 at unity gain. The output CMFB removes it as common mode, so only the mismatch between the two paths (MF to MO and the CMFB trim sources XMR1 and XMR2) turns it into a differential current. The weak-inversion mirrors (gm/I about 20) mismatch by about 1 %, and five mismatch samples of cbuf_cmrr gave 25.6 to 31.1 dB against the 45 dB required.

Not fixed yet. Larger mirror area alone gains a few dB. A structural change is needed, such as taking the output mirrors at a low gm/I or with degeneration, or returning the common-mode fold current to the drain sources before it reaches MF and MO.

A second attempt raised the area of MF and MO six times and doubled the length of the PMOS sources. The untrimmed offset halved, but cbuf_cmrr still read 9.3 to 44.9 dB over the 30 samples at tt, with the same sample worst. The conversion therefore lies elsewhere, most likely in devices whose drain voltage follows the input common mode while their cascode gates do not, and is still open. Referring the common-mode current to the Norton source behind the 20 kOhm resistors instead of the buffer pins would add about 29 dB (R_inc / R_in), but the row names the buffer's own current CMRR, so the figure stays referred to the pins.
