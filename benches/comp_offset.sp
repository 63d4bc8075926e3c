* comp_offset   comparator decisions on a slow input ramp
* ---------------------------------------------------------------------------
* comp_offset.sp   offset of the StrongARM at the second integrator's level
* ---------------------------------------------------------------------------
.include cells/comp.spice

* The model's extraction sets common to the second integrator's output
* common mode before the run.
.param common=0.6

Vdd    vdd   0      {vdd}

* clock, 1 MHz, 1 ns edges, rises at 0.25 us
Vclk   clks  0      pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
Rclk   clks  clk    50

* -40 mV to +40 mV over 80 cycles, wide enough for the pair's mismatch
Vramp  ramp  0      pwl(0 -40m 80u 40m)
Bip    ip    0      v = {common} + v(ramp) / 2
Bin    in    0      v = {common} - v(ramp) / 2
Rip    ip    inp    10
Rin    in    inn    10

Xdut   vdd   0      inp inn clk q qb comp
Cq     q     0      10f
Cqb    qb    0      10f

.control
set num_threads=1
save v(ramp) v(q)
option reltol=1e-4
tran 100n 80.3u 0 20n
wrdata comp_offset.txt v(ramp) v(q)
.endc
.end
