* noise   input-referred noise of the front end
* ---------------------------------------------------------------------------
* noise.sp   .noise of the first integrator with the loop frozen
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/comp.spice
.include cells/fbdac.spice
.include cells/trimdac.spice
.include cells/tsushuntmod.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

Vdd    vdd   0      {vdd}
Vbg    bg    0      1.2
XRbias bg    rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0     0
Fcopy  vdd   ibias  Vsense 1

* ---------------------------------------------------------------------------
* Modulator, shunt at zero, clock held low
* ---------------------------------------------------------------------------

Vshunt sh    0      dc 0 ac 1
Rshp   sh    inp    10
Rshn   0     inn    10
Vclk   clk   0      dc 0

* trim at mid-scale (32), cal low
Rt5    trim5 vdd    1k
Rt4    trim4 0      1k
Rt3    trim3 0      1k
Rt2    trim2 0      1k
Rt1    trim1 0      1k
Rt0    trim0 0      1k
Rcal   cal   0      1k

Xmod   inp inn ibias clk trim5 trim4 trim3 trim2 trim1 trim0 cal bit vdd 0 tsushuntmod
Cbit   bit   0      50f

* Force the bit at the DAC's gates. Without a clock edge the comparator's
* latch and the flip-flop have no defined state.
Ed     xmod.d  0    vdd 0 1
Edb    xmod.db 0    vdd 0 0

* ---------------------------------------------------------------------------
* Differential servos
* ---------------------------------------------------------------------------

* Each servo holds its pair at zero through a 1e9 s time constant, open at
* the analysed frequencies, as in the leak bench. The second pair's servo
* resistor is 1 mOhm, so v2 is held at AC too. The servo resistors are
* noiseless because they are fixture, not circuit.
Vset1  0     set1   dc 0
Es1    e1    set1   xmod.v1p xmod.v1n 1
Rs1    e1    h1     1G noisy=0
Cs1    h1    0      1
Gs1p   xmod.v1p 0   h1 0 10m
Gs1n   0     xmod.v1n h1 0 10m

Vset2  0     set2   dc 0
Es2    e2    set2   xmod.v2p xmod.v2n 1
Rs2    e2    h2     1m noisy=0
Cs2    h2    0      1
Gs2p   xmod.v2p 0   h2 0 10m
Gs2n   0     xmod.v2n h2 0 10m

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* KLU breaks .noise, so the sparse solver runs here. The raw file holds the
* input-referred density and every device's share of the output density.
* The sweep runs past the 31st harmonic of the 62.5 kHz chopper for the
* chopped estimate. It keeps five points a decade from 1 Hz, so the model's
* points up to 10 kHz stay where they were.
.control
set num_threads=1
set filetype=ascii
option sparse
noise v(xmod.v1p, xmod.v1n) vshunt dec 5 1 2.6meg 1
setplot noise1
write noise.raw all
.endc
.end
