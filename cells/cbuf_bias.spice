* ---------------------------------------------------------------------------
* cbuf_bias.spice   choppers, replicas, CMFB and clamps of the buffer
* ---------------------------------------------------------------------------
* The output CMFB trims the core's PMOS sources, and the input common-mode
* loop moves MC's gates until that trim carries its nominal share, which
* holds MN's current. The replica stacks set the cascode gate and the C1
* common mode from the same devices, so they follow the core over corners.
.subckt cbuf_bias vdd vss ib inp inn ap an op on outp outn vc vd vcp cmfb ch chb

* ===========================================================================
* Input chopper
* ===========================================================================
* The switches carry MN's bias, so the chopper clock must make before it
* breaks. Ron is in series with R_ind and follows the shunt's common mode.
XSI1   inp     ch      ap      vss  sky130_fd_pr__nfet_01v8     w=100   l=0.15 ad=29      as=29      pd=200.58  ps=200.58   $ about 5 Ohm at V_X, ss, -40 C
XSI2   inn     ch      an      vss  sky130_fd_pr__nfet_01v8     w=100   l=0.15 ad=29      as=29      pd=200.58  ps=200.58
XSI3   inp     chb     an      vss  sky130_fd_pr__nfet_01v8     w=100   l=0.15 ad=29      as=29      pd=200.58  ps=200.58
XSI4   inn     chb     ap      vss  sky130_fd_pr__nfet_01v8     w=100   l=0.15 ad=29      as=29      pd=200.58  ps=200.58

* ===========================================================================
* Output chopper, transmission gates
* ===========================================================================
XSO1   op      ch      outn    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16    as=1.16    pd=8.58    ps=8.58     $ small, the swapped capacitance is a leak across C1
XSO2   op      chb     outn    vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32    as=2.32    pd=16.58   ps=16.58
XSO3   on      ch      outp    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16    as=1.16    pd=8.58    ps=8.58
XSO4   on      chb     outp    vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32    as=2.32    pd=16.58   ps=16.58
XSO5   op      chb     outp    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16    as=1.16    pd=8.58    ps=8.58
XSO6   op      ch      outp    vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32    as=2.32    pd=16.58   ps=16.58
XSO7   on      chb     outn    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16    as=1.16    pd=8.58    ps=8.58
XSO8   on      ch      outn    vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32    as=2.32    pd=16.58   ps=16.58

* ===========================================================================
* NMOS bias and PMOS cascode gate
* ===========================================================================
XPN    vbn     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA
XNB    vbn     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=10    l=4    ad=2.9     as=2.9     pd=20.58   ps=20.58    $ the CMFB tail unit, so the pairs balance at vref
XNC    vcp     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=10    l=4    ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA
XPC    vcp     vcp     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=7.5   l=16   ad=2.18    as=2.18    pd=16.08   ps=16.08    $ MP's density, so MP keeps Vgs(MP) - Vgs(MPC)

* ===========================================================================
* Replica stacks, 2.5 uA each, at the core's current density
* ===========================================================================
* second cascode gate
* XMCD copies MC's source from vc, so MC keeps its Vds when the shunt's
* common mode moves the pins and the loop moves vc with them.
XPD    vd      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA, a quarter of the reference
XMDD   vd      vd      yd      vss  sky130_fd_pr__nfet_01v8_lvt w=50    l=3    ad=14.5    as=14.5    pd=100.58  ps=100.58   $ MD at 2.5 uA
XRY    yd      xd      vss  sky130_fd_pr__res_high_po w=0.35 l=35.0                                              $ 0.10 V of Vds for MC
XMCD   vdd     vc      xd      xd   sky130_fd_pr__nfet_01v8_lvt w=133.3 l=0.5  ad=38.66   as=38.66   pd=267.2   ps=267.2     $ MC at 2.5 uA, follower
XNSa   xd      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=10    l=4    ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 5 uA, half of it from XPD
XNSb   xd      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=10    l=4    ad=2.9     as=2.9     pd=20.58   ps=20.58

* common-mode reference
XPA    vref    ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA
XRT    vref    xa      vss  sky130_fd_pr__res_high_po w=0.35 l=165.9                                             $ 0.40 V, half the node swing above the cascodes' floor
XMNA   xa      xa      sa      sa   sky130_fd_pr__nfet_01v8_lvt w=533.3 l=0.5  ad=154.7   as=154.7   pd=1067.2  ps=1067.2    $ MN at 2.5 uA
XRA    sa      vss     vss  sky130_fd_pr__res_high_po w=0.35 l=56.5                                              $ I_MN R_in at 2.5 uA

* ===========================================================================
* Input common-mode loop
* ===========================================================================
* XMRR copies a tenth of one trim. vc falls while the trims carry more than
* their nominal 2.5 uA, so MN's current settles at the PMOS sources' 5 uA
* plus that share, and the pins draw no common-mode current at DC.
XMRR   ir      cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=16   ad=0.29    as=0.29    pd=2.58    ps=2.58     $ 0.25 uA at the nominal trim
XNR    ir      ir      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=8    ad=0.58    as=0.58    pd=4.58    ps=4.58 
XNRM   vc      ir      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=8    ad=0.58    as=0.58    pd=4.58    ps=4.58 
XPV    vc      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=16   ad=0.29    as=0.29    pd=2.58    ps=2.58     $ 0.25 uA, the trim's nominal share
* Start-up: while the trims carry nothing, ir sits at vss, su rises and XSU
* lifts vc until the stack conducts. XNI holds su at vss once ir is up.
XPI    su      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5   l=16   ad=0.145   as=0.145   pd=1.58    ps=1.58     $ 0.125 uA
XNI    su      ir      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58    as=0.58    pd=4.58    ps=4.58     $ strong against XPI at ir's working point
XSU    vdd     su      vc      vc   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XDS    su      su      vd      su   sky130_fd_pr__nfet_01v8_lvt w=1     l=1    ad=0.29    as=0.29    pd=2.58    ps=2.58     $ caps su near vd, so XSU leaves vc close to its working point
XCV    vc      vss     sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                      $ 5 pF, keeps this loop several times slower than the CMFB

* ===========================================================================
* Output common-mode feedback
* ===========================================================================
* Each output has its own degenerated pair, so the sense stays linear over
* the 0.15 V that each node moves at the ends of the swing. The pairs balance
* when the trims carry their nominal 2.5 uA, which the input common-mode loop
* holds, so the common mode settles at vref.
XMT1   s1a     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=20    l=4    ad=5.8     as=5.8     pd=40.58   ps=40.58    $ 5 uA, half of a pair's tail
XMT2   s1b     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=20    l=4    ad=5.8     as=5.8     pd=40.58   ps=40.58
XMT3   s2a     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=20    l=4    ad=5.8     as=5.8     pd=40.58   ps=40.58
XMT4   s2b     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=20    l=4    ad=5.8     as=5.8     pd=40.58   ps=40.58
XRD1   s1a     s1b     vss  sky130_fd_pr__res_high_po w=0.35 l=33.7                                              $ 40 kOhm, 0.2 V of linear range
XRD2   s2a     s2b     vss  sky130_fd_pr__res_high_po w=0.35 l=33.7
XMS1   vdd     outp    s1a     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58
XMS2   cmfb    vref    s1b     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58
XMS3   vdd     outn    s2a     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58
XMS4   cmfb    vref    s2b     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8     as=5.8     pd=40.58   ps=40.58
XMDa   cmfb    cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ four trim units, 10 uA at balance
XMDb   cmfb    cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58
XMDc   cmfb    cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58
XMDd   cmfb    cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58

* common-mode capacitors on the C1 side
XCM1   outp    vss     sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3                                                  $ 1.6 pF, dominant pole of the CMFB
XCM2   outn    vss     sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* ===========================================================================
* Clamps
* ===========================================================================
* A node below its cascodes' limit would pull the crossed gate down and
* latch the pair, so each node is held at the replica's trip.
XPK1   k1      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=16   ad=1.45    as=1.45    pd=10.58   ps=10.58    $ 1.25 uA
XPK2   k2      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=16   ad=1.45    as=1.45    pd=10.58   ps=10.58
XMA1   k1      op      vsc     vsc  sky130_fd_pr__nfet_01v8_lvt w=13.3  l=2    ad=3.86    as=3.86    pd=27.18   ps=27.18    $ trips at 40 times MN's density above the replica source
XMA2   k2      on      vsc     vsc  sky130_fd_pr__nfet_01v8_lvt w=13.3  l=2    ad=3.86    as=3.86    pd=27.18   ps=27.18
XRC    vsc     vss     vss  sky130_fd_pr__res_high_po w=0.35 l=56.5                                              $ I_MN R_in at 2.5 uA
XMK1   vdd     k1      op      vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMK2   vdd     k2      on      vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58

* wire loads, estimated
CW1    op      vss     20f
CW2    on      vss     20f
CW3    ap      vss     30f
CW4    an      vss     30f
CW5    vc      vss     20f
CW6    vd      vss     10f
CW7    vcp     vss     10f
CW8    vref    vss     5f
CW9    vbn     vss     5f
CW10   cmfb    vss     5f
CW14   ir      vss     3f
CW15   su      vss     3f
CW11   k1      vss     3f
CW12   k2      vss     3f
CW13   ib      vss     10f
.ends cbuf_bias
