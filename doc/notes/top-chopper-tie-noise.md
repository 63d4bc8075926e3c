# top level: the chopper tie cell broke the noise run on mismatch samples

The top level first held the buffer's chopper phase with a sky130_fd_sc_hd__conb_1 tie cell. In the sign-off run two of the 30 mismatch samples of the calibrate bench (tt, samples 26 and 27) stopped with a non-finite noise.raw, so the offset_trimmed_mismatch row had no value there.

## Cause

The non-finite vectors were the thermal noise shares of the tie cell's res_generic_po resistor (xmod.xtie.xr1). The cell draws its resistors at the cell's own odd sizes, and with the kit's mismatch applied in those samples ngspice gave their noise no finite value. Every other device of the run was finite.

## Fix

ch and chb are tied to vdd and vss directly in cells/tsushuntmod.spice until the chopper clock is built, and the tie cell is gone from the netlist and the bench cell lists.
