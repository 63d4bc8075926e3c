# cbuf: width-ratioed bias legs set the C1 common mode 75 mV high

With the CMFB on the PMOS trims, the C1 common mode settled 74 to 95 mV above vref at tt and ss_cold (operating point, schematic), which took the swing of the upper node into the DAC's PMOS cascode at fs_hot.

## Cause

The pairs balance only when their tails, the CMFB diode XMD and the trims keep the ratios the design assumes. Those legs were mirrored by width from different unit widths (W=2 against W=10 at L=4, W=0.5 and W=2 against W=40 at L=16), and the kit's narrow-width threshold shift made the tails carry 3.19 uA instead of 2.5 uA. The same effect had moved the replica stack that sets vref by about 70 mV.

## Fix

Every leg that sets a ratio is a whole number of one unit: the NMOS bias diode is the tail unit (W=10 L=4), XMD is four trim units (W=10 L=16), and every PMOS leg gated by ib uses W=10 or W=5 at L=16 like the core's reference. The common mode now sits within 5 to 10 mV of vref. The sense devices' drains were also given a diode to match their Vds, which removed a further 5 mV, but that diode starved them when the C1 nodes sat near vdd at power-up and was taken out (note on the start-up of the common-mode loop).
