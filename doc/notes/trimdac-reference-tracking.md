# trimdac: reference ratio did not track IBIAS

The first reference scaled the 2.5 uA input with an lvt mirror of W=4 L=4 against W=0.42 L=10.8, followed by a small NMOS mirror. The unit then moved from 12.5 nA at tt to 9.4 nA at ss_cold and 16.2 nA at ff_hot while IBIAS moved only by -9 % and +12 %, because devices of different length do not keep their current ratio over the corners.

The ratio is now made of identical lvt devices, five in series against four in parallel, and the NMOS mirror uses two W=1 L=20 devices in series on each side for matching. The unit follows IBIAS within 1 % over the three corners, at 13.0 nA at tt. The all-codes DC testbench at ss_cold and ff_hot showed the fault.
