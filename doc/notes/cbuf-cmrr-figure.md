# cbuf_cmrr: resistor mismatch counted as common-mode conversion

cbuf_cmrr drives both pins with 1 uA through the kit's 20 kOhm resistors. R_inc is about 35 times R_in, so only about 1/36 of the common-mode drive enters the pins, and the resistors' mismatch leaves beside it a differential pin current whose output is of the same order as the conversion being measured. The deck divided the output by the common-mode pin current alone, so it counted that differential current as conversion and read 9.4 to 48.8 dB over the 30 fixed-seed samples at tt.

The deck now writes the pin currents, output currents and pin voltages of both drives, and scripts/measure.py solves the two drives together for the gains on the differential and common-mode parts of the pin currents. The parts follow the split of Safari and Azhari (Section IV), in which each pin carries the common part plus or minus the differential part. On the same samples the figure reads 37.8 to 67.1 dB, and 14 of the 30 samples stay below the 45 dB needed. Note that a differential part taken as the whole pin difference would read 6.02 dB lower (31.8 to 61.1 dB). The remaining gap is a design case and stands in the pending list.
