# fbdac: charge lost to the idle cascode source node

With W=16 L=2 NMOS cascodes above the steering switches, each bit of a 1 MHz toggling pattern delivered 1.5 % less charge than the steady current times 1 us. The source of the idle cascode floats up by about 0.45 V (to about 0.85 V), and at each turn-on the tail first discharges that node and its 0.2 pF of gate and junction before the output current starts.

The cascodes were cut to W=8 L=1, which brings the loss to 0.43 % at tt, ss_cold and ff_hot, at some cost in output resistance at the low end of the o2 range. Because rising and falling edges lose equal and opposite charge, the error over a bit stream stays bounded and does not scale with the count. The toggling transient testbench into 40 pF and 30 pF floating loads showed both results.
