# comparator offset: ramp too narrow for mismatch samples

The model's parameter runs find the comparator's offset from its decisions on a slow differential ramp. The first ramp ran from -4 mV to +4 mV over 64 cycles. At every corner without mismatch the decisions changed once, near -31 uV at tt, but in 21 of 30 mismatch samples of the calibrate bench they never changed, and the parameter run failed.

## Cause

The input pair of the StrongARM is W = 4 um, L = 0.5 um of nfet_01v8_lvt, so each device's threshold has a sigma of 5.456 / sqrt(2) = 3.9 mV and the pair's offset about 5.5 mV. Most samples lie outside +-4 mV.

## Fix

The ramp runs from -40 mV to +40 mV over 80 cycles, 1 mV a cycle. The offset enters the loop behind the gain of both integrators, so 1 mV of resolution is far below anything the model's figures can see. A ramp whose decisions change other than exactly once still fails the run. Three mismatch samples at tt then gave residuals of 0.261 to 0.279 mV.
