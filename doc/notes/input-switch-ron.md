# tsushuntmod: input switches above 15 Ohm at fs_hot

The four input switches were first sized by hand at W/L = 60/0.15 for 15 Ohm at ss, -40 C, 1.62 V. A plain ngspice operating point at 15 uA, with the source at 0 V and the gate at the supply, gave 12.2 Ohm at ss_cold but 16.7 Ohm at fs_hot (fs, 1.62 V, 85 C), where the low supply and the hot, slow NMOS both raise the resistance.

The switches are now W/L = 80/0.15. The switch_ron bench, added with its row, reads 7.6 to 12.5 Ohm over the five corners for all four switches.
