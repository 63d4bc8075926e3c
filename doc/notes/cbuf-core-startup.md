# cbuf: start-up of the input common-mode loop

The input common-mode loop moves vc with a 0.25 uA source (XPV) against a tenth of a trim (XMRR). From a supply ramp the buffer inputs took more than 30 us to settle at every corner (cbuf_startup, schematic), against 20 us.

## Cause and fixes

1. vc starts at vss, the stack carries nothing and XPV charged the 10 pF then on vc at 25 mV/us. A start-up device XSU, driven by su while the trims carry nothing, lifts vc quickly. With its gate at vdd it overshot to 1.1 V, the stack then pulled the C1 nodes onto the clamps, and the loop took 8 us to come back.
2. Counting the clamps' current in the loop (a mirror from the clamp drains into ir) turned the start-up into a relaxation oscillation between XSU and the clamps. It was taken out.
3. XDS caps su one threshold above vd. As a PMOS with its n-well on su, and then as an NMOS with its p-well on vd, it forward-biased a junction in normal operation and drew 0.87 uA out of the vd replica, which took 35 mV of Vds from MC (headroom run). Its p-well now sits on su, the lower terminal in normal operation.
4. With its body at vss, XSU could not lift vc past vd less 0.2 V at ss_cold, and vc crept up at XPV's rate (25 us). XSU now sits in its own p-well with the body on vc.
5. The sense devices' drain diode (note on the narrow-width bias legs) held their drains 0.9 V below vdd, so with the C1 nodes near vdd at power-up the sense side starved, the CMFB turned the trims fully on and the loop held vc down at ss_cold and sf_cold. The diode was taken out.

The measurement's dead-bias level (STARTUP_DEAD_LEVEL in scripts/measure.py) was 0.15 V for V_X of about 0.3 V and is now 0.07 V for the new V_X of about 0.14 V. With these changes, and vc's capacitor XCV reduced from 10 to 5 pF, the start-up takes 8.3 to 10.0 us over the corners (schematic) and 13.4 us at the crossing ff_hot_lv_rchigh (buffer core extracted).
