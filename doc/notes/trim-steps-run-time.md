# trim_steps: a whole operating point at every DC point

The 64-code sweep of the trim DAC through the buffer took 88 s of each calibrate run in CI and 60 s alone at tt, two thirds of the bench, with the buffer core before the cascode core. The calibrate bench runs 35 times in each sign-off run (five corners and 30 mismatch samples), so the sweep cost about 50 CPU-minutes.

## Cause

Sign-off runs ngspice in HSPICE compatibility mode (ngbehavior=hsa in the .spiceinit that it writes). In that mode a DC sweep solves every point as a new operating point from the initial junction voltages, gmin stepping included, and never starts from the previous point. Each operating point of the trim deck takes about 660 Newton iterations. A sweep that ramps the bit lines over eight points a code converges in a few iterations a point outside that mode, but under sign-off it cost 145 operating points and 148 s. The other DC sweeps of the model pay the same, 8.1 s for the 25 points of cbuf_lin and 4.9 s for gmint_lin at tt.

## Fix

The run time follows the number of points, so the deck simulates only the 19 codes that the table needs: code 0, each bit alone, both codes of the carries 7/8, 15/16, 23/24, 31/32, 39/40, 47/48 and 55/56, and code 63. The model sums code 0 and the step of each set bit for every code. The sum is compared with the simulated current at the 12 codes that are neither 0 nor a single bit, and a run whose error exceeds 0.02 LSB fails. The largest error was 0.00015 LSB at the five corners and 0.00078 LSB over the 30 mismatch samples, and the table differs from the 64-code sweep by less than 0.0001 LSB at tt.

The calibrate bench at tt then took 44 s of CPU instead of 88 s, with the same figures (residual 0.263 mV, LSB 0.528 mV, worst DNL -0.003 LSB), and the mismatch row kept its range of 0.236 to 0.297 mV. With the planted trim DAC fault it read 0.528 mV at tt and still fails the offset_trimmed row. On the cascode core the trim deck takes 20 s instead of 59 s at tt.

The cascode core's cbuf_lin bench sweeps both chopper phases. The top level holds ch high and chb low, the phase of the first sweep, so the model's own run leaves out the swapped sweep (8.4 s instead of 14.8 s at tt). With both changes the calibrate bench on the cascode core takes 53 s instead of 105 s at tt, with the same figures.
