# cbuf: the ±5 uA step and the core's capacitance

After the common-mode fix the ±5 uA step still settled in 210 to 256 ns at four corners (cbuf_step, schematic), against 200 ns.

## Cause

The step nearly empties one side of the stack, and the crossed node of that side (MC's source and the other MN's gate) then settles with its capacitance over the gm of the small current left. The pins see R_in times the gate-source capacitance of MN and the input chopper's junctions on top of that.

## Attempts and fix

1. Input chopper switches from W=200 to W=100 (about 9 Ohm at ss_cold): 248 to 192 ns at tt, kept.
2. MC at half MN's width: 157 to 197 ns over the corners, kept. MC then runs at twice MN's density, its 1/gm exceeds MN's, and R_s went from 150 to 450 Ohm to keep R_ind positive (it read -102 Ohm at sf_cold before).
3. MN two halves at W/L 3200 for headroom raised the crossed-node capacitance again (fs_hot 212 to 216 ns). MN's current went from 7 to 7.5 uA, so the low side of the step keeps 2.5 uA: 133 to 199 ns over the corners, kept. It cost about 12 mV of headroom at fs_hot (note on the cascode core).
