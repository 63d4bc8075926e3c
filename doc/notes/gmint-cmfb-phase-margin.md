# gmint: common-mode loop had 43 degrees at ss_cold

The common-mode load of the outputs is only parasitic, because C2 is floating and carries no common-mode current. The dominant pole on the outputs therefore sat close to the pole of the error amplifier's diode node, which is slow at ss, -40 C, where the amplifier is unbalanced. The first cut had 43 degrees of phase margin at ss_cold.

A 0.5 pF MIM capacitor from each output to vss moves the crossover down to about 4 MHz, and the margin is now 55 degrees or more at every corner. The capacitors add about 1 % to the differential load. The gmint_cmfb testbench showed the fault.
