# modulator: ones-density difference 3 % below 0.50 at tt

density_diff read 0.484 at tt, where the plan centres it on 0.50. I1 had been set to 2.5 uA, which is 100 mV over two ideal 20 kOhm resistors, but the input path carries more than that: the drawn res_high_po (l = 61.3) is 20.29 kOhm at tt, and R_ind, the switch and the shunt wiring add about 0.29 kOhm a side. Full-scale current is therefore 2.43 uA.

The unit of ib_dac in the bias block is now L = 4.15 instead of 4, which sets I1 and I2 to 2.42 uA at tt (0.968 of a unit, within 0.3 % over the five corners) and keeps k2/k1 unchanged. With the modulator transient held to a 20 ns step, density_diff then reads 0.496 at tt, and the loop gain taken from the charge fed back over the same 256 cycles is 0.502 at tt and at ff_hot. The modulator testbench showed the fault, and its 20 ns run the fix.
