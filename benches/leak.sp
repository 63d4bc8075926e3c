* leak   integrator leak with every block attached
* ---------------------------------------------------------------------------
* leak.sp   differential resistance of the C1 and C2 nodes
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

Vshunt sh    0      dc 0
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
* Differential servos and current injection
* ---------------------------------------------------------------------------

* Each servo holds its pair at the set point through a 1e9 s time constant,
* so it is open at the measured frequencies. Its current passes the meter
* with the injection and is not counted as the nodes' own. While one pair is
* measured the other servo's resistor drops to 1 mOhm, which holds that pair
* at AC too. Left floating, v2 integrates the injection into v1 to about a
* thousand times v1 at 1 Hz.
Vset1  0     set1   dc 0
Es1    e1    set1   xmod.v1p xmod.v1n 1
Rs1    e1    h1     1G
Cs1    h1    0      1
Gs1p   m1    0      h1 0 10m
Gs1n   0     xmod.v1n h1 0 10m
Vm1    xmod.v1p m1  dc 0
Ij1    xmod.v1n m1  dc 0 ac 0

Vset2  0     set2   dc 0
Es2    e2    set2   xmod.v2p xmod.v2n 1
Rs2    e2    h2     1G
Cs2    h2    0      1
Gs2p   m2    0      h2 0 10m
Gs2n   0     xmod.v2n h2 0 10m
Vm2    xmod.v2p m2  dc 0
Ij2    xmod.v2n m2  dc 0 ac 0

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* Each file holds the pair's differential voltage and the fixture current
* into its positive node at 0.1, 1 and 10 Hz. scripts/measure_loop.py takes
* the resistance at 1 Hz and checks that it is flat over the decade.
.control
set num_threads=1
save v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vm1) i(vm2)
set names = ( neg mid pos )
set swing1 = ( -0.3 0 0.3 )
set swing2 = ( -0.6 0 0.6 )

foreach bit 1 0
  let other = 1 - $bit
  alter ed gain=$bit
  alter edb gain=$&other

  * first integrator
  alter vset2 dc=0
  alter rs1 r=1G
  alter rs2 r=1m
  alter @ij1[acmag]=1n
  alter @ij2[acmag]=0
  let k = 1
  while k <= 3
    set name = $names[$&k]
    set level = $swing1[$&k]
    alter vset1 dc=$level
    ac dec 1 0.1 10
    let vre = real(v(xmod.v1p) - v(xmod.v1n))
    let vim = imag(v(xmod.v1p) - v(xmod.v1n))
    let ire = real(-i(vm1))
    let iim = imag(-i(vm1))
    wrdata leak1_d{$bit}_{$name}.txt vre vim ire iim
    let k = k + 1
  end

  * second integrator
  alter vset1 dc=0
  alter rs1 r=1m
  alter rs2 r=1G
  alter @ij1[acmag]=0
  alter @ij2[acmag]=1n
  let k = 1
  while k <= 3
    set name = $names[$&k]
    set level = $swing2[$&k]
    alter vset2 dc=$level
    ac dec 1 0.1 10
    let vre = real(v(xmod.v2p) - v(xmod.v2n))
    let vim = imag(v(xmod.v2p) - v(xmod.v2n))
    let ire = real(-i(vm2))
    let iim = imag(-i(vm2))
    wrdata leak2_d{$bit}_{$name}.txt vre vim ire iim
    let k = k + 1
  end
end
.endc
.end
