# cbuf: a CMFB on MC's gates turned the step into a differential error

The first cascode core held the C1 common mode by moving MC's gates (vc), so one loop held both the common mode and MN's current. The ±5 uA step of cbuf_step then settled in 250 to 400 ns with up to 49 % of overshoot at tt (schematic), against 200 ns.

## Cause

At a fixed vc the crossed pair is translinear: Vgs(MC1) + Vgs(MN2) = vc - V_X on each side, so the product of the two stack currents is fixed and a differential step raises their sum. The common-mode loop must pull vc down to restore it, and a move of vc changes the two stacks' currents by different amounts when one carries 0.6 uA and the other 10 uA, so every common-mode correction came out partly differential. Common-mode capacitors of 20 pF in series with 320 kOhm, tried first to compensate this loop, left the C1 common mode with almost no capacitance at 100 ns and it fell by 0.19 V during the step.

## Fix

The output CMFB trims the core's PMOS sources (XMR1, XMR2), so the fast correction reaches both C1 nodes equally, and a slow input common-mode loop moves vc until the trims carry their nominal 2.5 uA. The two benches now probe two loops: cbuf_cmfb breaks the trim gate line (54 to 66 degrees over the corners) and cbuf_icm the MC gate line (78 to 80 degrees), schematic. The step then settled in 160 to 200 ns at every corner before the other changes of the step note.
