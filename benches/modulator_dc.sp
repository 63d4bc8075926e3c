* modulator_dc.sp   whole modulator at one DC shunt voltage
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

.param vin=0

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* shunt with inn at ground, 10 Ohm of wiring on each line
Vshunt sh    0      dc {vin}
Rshp   sh    inp    10
Rshn   0     inn    10

* clock, 1 MHz, 1 ns edges, rises at 0.25 us
Vclk   clks  0      pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
Rclk   clks  clk    50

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

* In use the loop has run through the start-up offset search before any
* count, so both integrators start at mid-supply rather than at the rails
* that the DC solution of an open integrator gives.
.ic v(xmod.v1p)={vdd/2} v(xmod.v1n)={vdd/2} v(xmod.v2p)={vdd/2} v(xmod.v2n)={vdd/2}

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* The waveforms go to the run folder, where scripts/measure.py samples the
* bit 0.45 us after each falling clock edge and counts cycles 32 to 287.
.control
set num_threads=1
save v(bit) v(vdd) i(vdd) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)

* Hold the time step to 20 ns and reltol to 1e-4. With longer steps the
* first step after a clock edge spans the StrongARM's regeneration, and at
* the default tolerance the comparator took the wrong sign on inputs of up
* to 0.48 V and the retiming flip-flop changed state at the rising edge.
option reltol=1e-4
tran 100n 288.3u 0 20n
let v1 = v(xmod.v1p) - v(xmod.v1n)
let v2 = v(xmod.v2p) - v(xmod.v2n)
wrdata modulator_dc.txt v(bit) v(vdd) i(vdd) v1 v2

.endc
.end
