# comp: default reltol gave wrong decisions on 1 mV inputs

At the default reltol of 1e-3, ngspice allows a tolerance on the order of 1 mV on a 0.9 V node, which is as large as the input being resolved. The buffered comparator returned the wrong sign for 1 mV inputs at tt with a 0.9 V common mode. At reltol=1e-4 every decision of the comparator testbench (1 mV and 300 mV, both signs, common mode 0.6 to 1.2 V, tt, ss_cold and ff_hot) was correct.

A comparator testbench must therefore run at reltol=1e-4. The decision testbench used here was a working deck outside the sign-off configuration and is not kept in the project. The sign-off configuration keeps ngspice's default of 1e-3, because the modulator transient does not fit in 4 minutes at 1e-4 (see the note on the modulator run time). In the loop, a decision on an input within about 1 mV of zero can then take the wrong sign, which acts as a small extra quantisation error. Its effect on the ones density has not been measured.
