* ---------------------------------------------------------------------------
* fbdac.spice   cascoded 1-bit feedback current DAC
* ---------------------------------------------------------------------------
* Units are PMOS lvt W=1.25 L=8 and NMOS W=0.65 L=16 at 0.625 uA. The output
* current is I1 = I2 = (tail units / 2) x (copy units / NMOS reference units)
* x I(ib) / (ib units), here 8/2 x 2/2 x 2.5 uA / 4. Each node keeps
* tail/2 PMOS units so that the common-mode current stays zero.
* Cascode gates sit one res_high_po drop beyond the unit gates. The drop is a
* bias current times a poly resistor, so it holds over the corners.
.subckt fbdac vdd vss ib d db o1p o1n o2p o2n

* ===========================================================================
* PMOS reference, 4 units at ib
* ===========================================================================
XMR1  pr    vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08  $ gm/I 4.9 at tt
XMR2  pr    vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XMR3  pr    vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XMR4  pr    vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XMRC  vbp   ib    pr    pr  sky130_fd_pr__pfet_01v8_lvt w=32  l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58  $ same density as the output cascodes
XRP   vbp   ib    vss   sky130_fd_pr__res_high_po w=1 l=70                                                 $ extra Vds for the units

* ===========================================================================
* NMOS reference, 1.25 uA
* ===========================================================================
XMC1  pc    vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XMC2  pc    vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XMCC  vbnc  ib    pc    pc  sky130_fd_pr__pfet_01v8_lvt w=16  l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
* XRN is drawn as three straight pieces. Each piece carries its own head
* resistance, so the pieces are 99.205 long to keep the 300 um value.
XRN1  vbnc  rn1   vss   sky130_fd_pr__res_high_po w=1 l=99.205                                             $ extra Vds for the units
XRN2  rn1   rn2   vss   sky130_fd_pr__res_high_po w=1 l=99.205
XRN3  rn2   vbn   vss   sky130_fd_pr__res_high_po w=1 l=99.205
XMNC  vbn   vbnc  nc    vss sky130_fd_pr__nfet_01v8_lvt w=2   l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ quarter of a tail cascode
XMNS  nc    vdd   nr    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.6  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ replica of a closed switch
XMN1  nr    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gm/I 4.8 at tt
XMN2  nr    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88

* ===========================================================================
* PMOS sources, 4 units a node
* ===========================================================================
* o1p
XP1a  p1p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08  $ long and wide for low noise
XP1b  p1p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP1c  p1p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP1d  p1p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XQ1p  o1p   ib    p1p   p1p sky130_fd_pr__pfet_01v8_lvt w=32  l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58  $ own n-well, body on source

* o1n
XP2a  p1n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP2b  p1n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP2c  p1n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP2d  p1n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XQ1n  o1n   ib    p1n   p1n sky130_fd_pr__pfet_01v8_lvt w=32  l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58

* o2p
XP3a  p2p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP3b  p2p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP3c  p2p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP3d  p2p   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XQ2p  o2p   ib    p2p   p2p sky130_fd_pr__pfet_01v8_lvt w=32  l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58

* o2n
XP4a  p2n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP4b  p2n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP4c  p2n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XP4d  p2n   vbp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=8   ad=0.363 as=0.363 pd=3.08 ps=3.08
XQ2n  o2n   ib    p2n   p2n sky130_fd_pr__pfet_01v8_lvt w=32  l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58

* ===========================================================================
* Integrator 1 tail, 8 units (2 x I1)
* ===========================================================================
XT1a  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88  $ long for low noise
XT1b  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT1c  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT1d  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT1e  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT1f  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT1g  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT1h  t1    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88

* steering pair and cascodes
* Keep the cascodes small. The source of the idle cascode floats up by about
* 0.45 V, and at every turn-on the tail discharges it before the output
* current starts.
XS1p  s1p   db    t1    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small for low charge
XS1n  s1n   d     t1    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK1p  o1p   vbnc  s1p   vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ low Vdsat, small source node
XK1n  o1n   vbnc  s1n   vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ===========================================================================
* Integrator 2 tail, 8 units (2 x I2)
* ===========================================================================
XT2a  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2b  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2c  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2d  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2e  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2f  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2g  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88
XT2h  t2    vbn   vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=16  ad=0.189 as=0.189 pd=1.88 ps=1.88

* steering pair and cascodes
XS2p  s2p   db    t2    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2n  s2n   d     t2    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK2p  o2p   vbnc  s2p   vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XK2n  o2n   vbnc  s2n   vss sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ===========================================================================
* Bias filter
* ===========================================================================
* The tail gates see the switching edges through Cgd, so vbn carries its
* own MIM capacitor to keep that kick off the reference.
XCbn  vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                   $ about 0.2 pF

.ends fbdac
