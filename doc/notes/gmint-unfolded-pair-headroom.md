# gmint: unfolded pair left saturation at opposite input and output extremes

In the first cut the pair drains were the outputs. The pair needs its drain above its source by about 0.1 V, but the input can sit at 1.15 V while an output sits at 0.6 V, so one device went into triode. At tt with the input common mode at 0.95 V and 0.6 V differential on the outputs, gm2 fell by 29 % on one side.

The pair now folds into PMOS cascodes, so its drains sit near vdd and the outputs swing from about 0.55 to 1.2 V without touching gm2. This costs current, because each fold source must carry the tail, the full signal current and the output bias. The gm2 sweep testbench of gmint with the outputs held apart by a differential servo showed the fault.
