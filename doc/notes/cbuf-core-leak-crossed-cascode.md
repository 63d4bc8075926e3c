# cbuf: the crossed cascode leaves the C1 nodes slightly negative

The leak bench read the differential resistance of the C1 nodes with its sign, every block attached. With the first cascode core it was negative in every state at tt, -206 MOhm at the ends of v1's range and -1.07 GOhm at zero (schematic), against +10 MOhm.

## Cause

A move of a C1 node reaches MC's drain through the second cascode MD and MC's source through MC, and the crossed gate turns it into a current of the opposite sign into the other node (design review of the plan, finding 32). MD and MC at L=1 and L=0.5 divide the move by too little.

## Attempts

1. MD at W=100 L=1: -206 MOhm at the swing ends, -1.07 GOhm at zero (tt).
2. MD at W=200 L=2: +547 MOhm at zero, -720 to -955 MOhm at the swing ends (tt).
3. MD at W=400 L=4: +155 to +251 MOhm in every state at tt, but the ±5 uA step settled in 214 ns at tt and 251 ns at fs_hot, because MD's gate area slows its source node.
4. MD at W=150 L=3, kept: 60 to 196 MOhm at tt, ss_cold, sf_cold and fs_hot, and -320 MOhm at ff_hot, where the fast devices' lower intrinsic gain lets the crossed path win at the swing ends.

The row leak1 stands in signoff/pending with its ff_hot figure. A longer MC would raise its gain but adds gate capacitance to the crossed node, which the step row cannot afford at this current.
