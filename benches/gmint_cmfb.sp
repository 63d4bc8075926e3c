* gmint_cmfb   phase margin of the second integrator's common-mode loop
* ---------------------------------------------------------------------------
* gmint_cmfb.sp   second integrator common-mode loop gain
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/gmint.spice
.include cells/comp.spice

* ===========================================================================
* Supply and bias
* ===========================================================================
Vdd    vdd 0      {vdd}
Vbg    bg  0      1.2
XRbias bg  rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0   0
Fcopy  vdd ibias  Vsense 1
Xbias  vdd 0 ibias vdd ib_gm vdd vdd bias

* ===========================================================================
* First integrator nodes, C1 as two antiparallel halves
* ===========================================================================
Vcm    cm  0      0.95
Rsp    cm  inp    100k
Rsn    cm  inn    100k
XC1a   inp inn    sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   inn inp    sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ===========================================================================
* Device under test and its loads
* ===========================================================================
Xdut   vdd 0 inp inn outp outn ib_gm gmint

* C2 as two antiparallel halves, comparator in precharge
XC2a   outp outn  sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
XC2b   outn outp  sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
Vclk   clk 0      0
Xcomp  vdd 0 outp outn clk q qb comp

* bottom plates, routing and the feedback DAC drains, estimated
Cpp    outp 0     300f
Cpn    outn 0     300f

* Differential DC servo for the operating point. Its 1e9 s time constant
* leaves it open at every frequency of the sweep, and it has no
* common-mode action.
Esv    sv   0     outp outn 1
Rsv    sv   sf    1G
Csv    sf   0     1
Gsvp   outp 0     sf 0 0.5m
Gsvn   outn 0     0 sf 0.5m

* ===========================================================================
* Tian probe between the sense divider and the error amplifier
* ===========================================================================
Vprobe xdut.cmg xdut.cms dc 0 ac 1
Iprobe 0 xdut.cmg dc 0 ac 0

.control
set num_threads=1
save v(xdut.cmg) i(vprobe)

* open the gate resistor that the probe replaces
alter r.xdut.xrg.rbody l=1e12
alter r.xdut.xrg.rhead l=1e12

op

* voltage injection, then current injection, combined by scripts/measure.py
ac dec 20 1 1g
wrdata gmint_cmfb_vinj.txt v(xdut.cmg) i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 1g
wrdata gmint_cmfb_iinj.txt v(xdut.cmg) i(vprobe)
.endc
.end
