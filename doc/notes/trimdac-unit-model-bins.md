# trimdac: long unit devices outside the model bins

A 12.5 nA unit wants a channel about 100 um long for low gm/I and good matching. pfet_01v8 has no model bin beyond L = 20 um, and a W=0.42 L=40 or L=100 device stops the run with "could not find a valid modelname". Units of W=0.42 L=20 in series then failed the BSIM4 parameter check at ss (Pclm negative in the bin for W from 0.42 to 0.55 um).

Each unit is now four W=0.6 L=20 devices in series, which stays inside a bin that checks cleanly at tt, ss and ff. The all-codes DC testbench at ss_cold showed the failure.
