# cbuf_core layout: extracted R_ind above the schematic

The first drawing split the L=16 sources into W=16.225 units for MP and W=5 units for MQ and XMB0. With it in place of the schematic, cbuf_rin read R_ind = 289.9 Ohm at tt against 275.4 Ohm on the schematic. Stripping the wiring capacitance from the extracted netlist left 289.3 Ohm, and schematic junction areas changed nothing, so the shift came from the devices themselves.

The kit's model gives a unit a current density that depends on its width. At the same bias, a W=5 unit (another model bin) runs 3.3 % denser than W=10, and the schematic's one-piece XMB0 (W=40) and MP (W=129.8) run 0.5 % and 0.7 % denser than W=10, the width of the bias block's own L=16 mirrors. MN carries I_MP less a quarter of the node-common sink, which those W=10 mirrors set, so a 0.5 % move of MP against them moves MN's current by about 1 % and R_ind by about 7 %. Putting the L=16 devices of the extracted netlist back as single devices gave 276.2 Ohm, while doing the same for MN, MF and MO or the cascodes moved R_ind by less than 3 Ohm.

The L=16 units are now W=11.8 for MP and W=10 for MQ and XMB0, which keeps every total exact and holds the drawn ratios within the core and against the bias block to 0.1 %. The extracted core then reads 292.7 Ohm at tt, inside the 20 to 1000 Ohm row. The schematic still holds each device in one piece, so its R_ind stays about 17 Ohm below the extracted figure at tt.

The cascode core that replaced this one draws every L=16 device (XMB0, XMP1, XMP2, XMR1 and XMR2) in W=10 units, the width of the bias leaf's own L=16 devices, so the ratio of MP to the reference diode is exact in the layout.
