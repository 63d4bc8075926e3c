# cbuf_core layout: unequal wiring on the crossed nodes

In the first drawing both rows of holes took their channel nets in one order from the bottom up: gate1, xp, yp, vc, yn, xn and gate2 above the holes, and s1, xp, vdd, xn and s2 below them. A wire up to a bus crosses every bus beneath it, so every gate2 finger crossed the xn bus while no gate1 finger crossed xp. The extracted netlist held 129.8 fF between gate2 and xn against 94.2 fF between gate1 and xp, and 246 fF on gate2 against 193 fF on gate1. The level above ties gate1 to xn and gate2 to xp, so the two crossed nodes were loaded unequally.

The upper row now takes its channel nets in the reverse order (layout/cbuf_core.py), and the two rows of MD do the same. Every device has one hole or strip in each row, so the wires of the two sides cross the same buses in all. The extracted netlist then held 227.5 and 227.8 fF on gate1 and gate2, 462.4 and 462.2 fF on xp and xn, and 111.5 and 112.1 fF between each MN's gate and its drain.
