# cbuf: untrimmed offset beyond the trim span

With the fold diodes and output copies (MF, MO) at W/L = 70/2 and the drain sources (MP) at L = 4, the offset bench gave sigma 8.4 mV over the 30 fixed-seed samples at tt, and two samples at -19.4 mV and beyond fell outside the +-16 mV trim span. The MF to MO copies run at gm/I near 20 and carry 16.7 uA, so their threshold mismatch appears as a differential output current, and 150 nA of it is already 6 mV at the input.

MF and MO are now W/L = 210/4 (six times the area, wider to keep gm_p above gm_n), and every PMOS copy of ib is at L = 8 with twice the width. The offset bench then gave sigma 4.5 mV, from -10.4 to +6.6 mV, and R_ind reads 178 to 375 Ohm over the five corners. The step response slowed from 23 ns to 97 to 120 ns, inside the 200 ns limit. CMRR did not move (9.3 to 44.9 dB), so its conversion is not in these mirrors.
