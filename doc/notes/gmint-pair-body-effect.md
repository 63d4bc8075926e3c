# gmint: body effect of the input pair bent gm2

With the body of the nfet_01v8_lvt pair at vss, the sources move with the input, so the body effect scales the degeneration resistor by 1 + gmb/gm and that factor changes with the source voltage. A 62 kOhm resistor gave 11.8 uS instead of the expected 13 uS, and gm2 fell by 1.5 % at 0.35 V differential even before any current limit.

The pair now has its body tied to its source, which needs an isolated p-well in deep n-well. The gm2 sweep testbench of gmint (DC, 0 to 0.35 V differential) showed the fault.
