* ---------------------------------------------------------------------------
* trimdac.spice   6-bit binary PMOS steering trim DAC
* ---------------------------------------------------------------------------
* Unit array typed out by gen_trimdac.py. Each 12.5 nA unit is four W=0.6
* L=20 PMOS in series, 48 um2 of gate, sized by Pelgrom for the DNL. The
* units of a bit share their series nodes: each bit is four rows of
* parallel devices, with the same current and averaging as separate stacks
* but a tenth of the nodes, so the modulator transient runs several times
* faster. The closed steering switch has its gate at vss and acts as the
* cascode, so every unit sees the same Vds whatever the code and the output
* voltage.
.subckt trimdac vdd vss ib t0 t1 t2 t3 t4 t5 outp outn

* ===========================================================================
* Reference, 2.5 uA down to 112 nA
* ===========================================================================
XMIa      ib        ib    vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58  $ lvt keeps ib above the sink compliance
XMIb      ib        ib    vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMIc      ib        ib    vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMId      ib        ib    vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58

* five in series against four in parallel
XMKa      nk1       ib    vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKb      nk2       ib    nk1       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKc      nk3       ib    nk2       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKd      nk4       ib    nk3       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKe      nd        ib    nk4       vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNDa     nda       nd    vss       vss sky130_fd_pr__nfet_01v8     w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ two in series, the mirror sets the LSB
XMNDb     nd        nd    nda       vss sky130_fd_pr__nfet_01v8     w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNSa     nsa       nd    vss       vss sky130_fd_pr__nfet_01v8     w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNSb     vbu       nd    nsa       vss sky130_fd_pr__nfet_01v8     w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58

* unit diode, 9 units behind a closed replica switch
XR0a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78  $ matched to the array
XR0b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR0c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR0d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR1a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR1b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR1c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR1d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR2a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR2b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR2c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR2d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR3a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR3b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR3c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR3d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR4a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR4b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR4c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR4d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR5a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR5b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR5c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR5d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR6a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR6b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR6c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR6d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR7a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR7b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR7c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR7d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR8a      ur_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR8b      ur_2      vbu   ur_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR8c      ur_3      vbu   ur_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XR8d      ur        vbu   ur_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XMRS      vbu       vss   ur        vdd sky130_fd_pr__pfet_01v8     w=3.78  l=1    ad=1.096  as=1.096  pd=8.14   ps=8.14  $ replica switch at unit density

* ===========================================================================
* Bit 0, 1 unit
* ===========================================================================
XU0_00a   u0_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU0_00b   u0_2      vbu   u0_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU0_00c   u0_3      vbu   u0_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU0_00d   u0        vbu   u0_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78

* steering pair and inverter
XSP0      outp      t0b   u0        vdd sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42  $ width follows the bit current
XSN0      outn      t0    u0        vdd sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
XIP0      t0b       t0    vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN0      t0b       t0    vss       vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ===========================================================================
* Bit 1, 2 units
* ===========================================================================
XU1_00a   u1_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_00b   u1_2      vbu   u1_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_00c   u1_3      vbu   u1_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_00d   u1        vbu   u1_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_01a   u1_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_01b   u1_2      vbu   u1_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_01c   u1_3      vbu   u1_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU1_01d   u1        vbu   u1_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78

* steering pair and inverter
XSP1      outp      t1b   u1        vdd sky130_fd_pr__pfet_01v8     w=0.84  l=1    ad=0.244  as=0.244  pd=2.26   ps=2.26
XSN1      outn      t1    u1        vdd sky130_fd_pr__pfet_01v8     w=0.84  l=1    ad=0.244  as=0.244  pd=2.26   ps=2.26
XIP1      t1b       t1    vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN1      t1b       t1    vss       vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ===========================================================================
* Bit 2, 4 units
* ===========================================================================
XU2_00a   u2_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_00b   u2_2      vbu   u2_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_00c   u2_3      vbu   u2_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_00d   u2        vbu   u2_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_01a   u2_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_01b   u2_2      vbu   u2_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_01c   u2_3      vbu   u2_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_01d   u2        vbu   u2_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_02a   u2_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_02b   u2_2      vbu   u2_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_02c   u2_3      vbu   u2_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_02d   u2        vbu   u2_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_03a   u2_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_03b   u2_2      vbu   u2_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_03c   u2_3      vbu   u2_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU2_03d   u2        vbu   u2_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78

* steering pair and inverter
XSP2      outp      t2b   u2        vdd sky130_fd_pr__pfet_01v8     w=1.68  l=1    ad=0.487  as=0.487  pd=3.94   ps=3.94
XSN2      outn      t2    u2        vdd sky130_fd_pr__pfet_01v8     w=1.68  l=1    ad=0.487  as=0.487  pd=3.94   ps=3.94
XIP2      t2b       t2    vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN2      t2b       t2    vss       vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ===========================================================================
* Bit 3, 8 units
* ===========================================================================
XU3_00a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_00b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_00c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_00d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_01a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_01b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_01c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_01d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_02a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_02b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_02c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_02d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_03a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_03b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_03c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_03d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_04a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_04b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_04c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_04d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_05a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_05b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_05c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_05d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_06a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_06b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_06c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_06d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_07a   u3_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_07b   u3_2      vbu   u3_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_07c   u3_3      vbu   u3_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU3_07d   u3        vbu   u3_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78

* steering pair and inverter
XSP3      outp      t3b   u3        vdd sky130_fd_pr__pfet_01v8     w=3.36  l=1    ad=0.974  as=0.974  pd=7.3    ps=7.3
XSN3      outn      t3    u3        vdd sky130_fd_pr__pfet_01v8     w=3.36  l=1    ad=0.974  as=0.974  pd=7.3    ps=7.3
XIP3      t3b       t3    vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN3      t3b       t3    vss       vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ===========================================================================
* Bit 4, 16 units
* ===========================================================================
XU4_00a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_00b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_00c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_00d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_01a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_01b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_01c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_01d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_02a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_02b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_02c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_02d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_03a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_03b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_03c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_03d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_04a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_04b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_04c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_04d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_05a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_05b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_05c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_05d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_06a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_06b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_06c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_06d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_07a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_07b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_07c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_07d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_08a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_08b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_08c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_08d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_09a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_09b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_09c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_09d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_10a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_10b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_10c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_10d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_11a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_11b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_11c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_11d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_12a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_12b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_12c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_12d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_13a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_13b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_13c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_13d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_14a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_14b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_14c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_14d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_15a   u4_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_15b   u4_2      vbu   u4_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_15c   u4_3      vbu   u4_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU4_15d   u4        vbu   u4_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78

* steering pair and inverter
XSP4      outp      t4b   u4        vdd sky130_fd_pr__pfet_01v8     w=6.72  l=1    ad=1.949  as=1.949  pd=14.02  ps=14.02
XSN4      outn      t4    u4        vdd sky130_fd_pr__pfet_01v8     w=6.72  l=1    ad=1.949  as=1.949  pd=14.02  ps=14.02
XIP4      t4b       t4    vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN4      t4b       t4    vss       vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ===========================================================================
* Bit 5, 32 units
* ===========================================================================
XU5_00a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_00b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_00c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_00d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_01a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_01b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_01c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_01d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_02a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_02b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_02c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_02d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_03a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_03b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_03c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_03d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_04a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_04b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_04c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_04d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_05a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_05b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_05c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_05d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_06a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_06b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_06c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_06d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_07a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_07b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_07c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_07d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_08a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_08b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_08c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_08d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_09a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_09b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_09c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_09d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_10a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_10b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_10c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_10d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_11a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_11b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_11c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_11d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_12a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_12b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_12c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_12d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_13a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_13b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_13c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_13d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_14a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_14b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_14c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_14d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_15a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_15b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_15c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_15d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_16a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_16b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_16c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_16d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_17a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_17b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_17c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_17d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_18a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_18b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_18c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_18d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_19a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_19b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_19c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_19d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_20a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_20b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_20c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_20d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_21a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_21b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_21c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_21d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_22a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_22b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_22c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_22d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_23a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_23b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_23c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_23d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_24a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_24b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_24c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_24d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_25a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_25b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_25c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_25d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_26a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_26b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_26c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_26d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_27a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_27b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_27c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_27d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_28a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_28b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_28c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_28d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_29a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_29b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_29c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_29d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_30a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_30b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_30c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_30d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_31a   u5_1      vbu   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_31b   u5_2      vbu   u5_1      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_31c   u5_3      vbu   u5_2      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78
XU5_31d   u5        vbu   u5_3      vdd sky130_fd_pr__pfet_01v8     w=0.6   l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78

* steering pair and inverter
XSP5      outp      t5b   u5        vdd sky130_fd_pr__pfet_01v8     w=13.44 l=1    ad=3.898  as=3.898  pd=27.46  ps=27.46
XSN5      outn      t5    u5        vdd sky130_fd_pr__pfet_01v8     w=13.44 l=1    ad=3.898  as=3.898  pd=27.46  ps=27.46
XIP5      t5b       t5    vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XIN5      t5b       t5    vss       vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ===========================================================================
* Wire loads
* ===========================================================================
C1    ib    vss   10f
C2    nd    vss   5f
C3    vbu   vss   20f
C4    ur    vss   5f
C5    u0    vss   3f
C6    u1    vss   5f
C7    u2    vss   7f
C8    u3    vss   9f
C9    u4    vss   11f
C10   u5    vss   13f
C11   t0b   vss   2f
C12   t1b   vss   2f
C13   t2b   vss   2f
C14   t3b   vss   2f
C15   t4b   vss   2f
C16   t5b   vss   2f
.ends trimdac
