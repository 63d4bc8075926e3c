# comp: default reltol gave wrong decisions on 1 mV inputs

At the default reltol of 1e-3, ngspice allows a tolerance on the order of 1 mV on a 0.9 V node, which is as large as the input being resolved. The buffered comparator returned the wrong sign for 1 mV inputs at tt with a 0.9 V common mode.

Every comparator testbench must run with reltol=1e-4, the value that the signoff configuration sets, and all decisions were then correct. The comparator decision testbench showed the fault.
