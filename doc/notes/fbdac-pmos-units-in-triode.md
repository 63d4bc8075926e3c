# fbdac: PMOS units left in triode by self-biased cascodes

The first netlist tied every cascode gate to the gate of its own units and relied on the lower threshold of the lvt cascodes for the units' headroom. That difference was only 0.26 V at tt and 0.20 V at ss, -40 C, so the PMOS units sat at 0.29 V against a Vdsat of 0.39 V and each node showed 20 to 25 MOhm at 0.95 V.

A res_high_po resistor now sits between the unit gate and the cascode gate in both reference stacks (about 0.08 V on the PMOS side, 0.12 V on the NMOS side). The drop is a bias current times a poly resistor, so it holds over the corners. The PMOS cascodes were widened to W=32 L=2 for a low Vdsat and given their own n-well (body tied to source). The output resistance sweep of the DC testbench, with the nodes held by sources, showed the fault and the fix (above 130 MOhm at 0.95 V at tt).
