* overload   recovery of both integrators after an overload
* ---------------------------------------------------------------------------
* overload.sp   recovery after an input beyond full scale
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
* Stimulus
* ---------------------------------------------------------------------------

* shunt at +120 mV for 24 cycles, then zero, 10 Ohm of wiring on each line
Vshunt sh    0      pwl(0 0.12 24u 0.12 24.01u 0)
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

* v1n starts near vss and v1p near vdd. The drive pushes v1n further down,
* so the crossed pair starts latched and stays so through the overload unless
* the clamp lifts v1n. The second integrator starts at mid-supply.
.ic v(xmod.v1p)={vdd-0.05} v(xmod.v1n)=0.05 v(xmod.v2p)={vdd/2} v(xmod.v2n)={vdd/2}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(sh) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)

* Hold the time step to 20 ns and reltol to 1e-4. With longer steps the
* first step after a clock edge spans the StrongARM's regeneration, and at
* the default tolerance the comparator took the wrong sign on inputs of
* 0.2 V and the retiming flip-flop changed state at the rising edge.
option reltol=1e-4
tran 100n 90u 0 20n
let v1 = v(xmod.v1p) - v(xmod.v1n)
let v2 = v(xmod.v2p) - v(xmod.v2n)
wrdata overload.txt v(sh) v1 v2
.endc
.end
