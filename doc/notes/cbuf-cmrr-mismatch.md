# cbuf: CMRR limited by mismatch of the output mirrors

A common-mode current at the pins flows through MN into both fold nodes and reaches MO1 and MO2 at unity gain. The output CMFB removes it as common mode, so only the mismatch between the two paths (MF to MO and the CMFB trim sources XMR1 and XMR2) turns it into a differential current. The weak-inversion mirrors (gm/I about 20) mismatch by about 1 %, and five mismatch samples of cbuf_cmrr gave 25.6 to 31.1 dB against the 45 dB required.

Not fixed yet. Larger mirror area alone gains a few dB. A structural change is needed, such as taking the output mirrors at a low gm/I or with degeneration, or returning the common-mode fold current to the drain sources before it reaches MF and MO.
