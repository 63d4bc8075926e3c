* ---------------------------------------------------------------------------
* gmint.spice   degenerated gm stage of the second integrator
* ---------------------------------------------------------------------------
.subckt gmint vdd vss inp inn outp outn ib

* ===========================================================================
* Bias
* ===========================================================================

* reference diode, 4 units of 1.25 uA
XP0a  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58       $ W/L 3 keeps ib at 0.39 V when cold
XP0b  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP0c  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP0d  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS bias, and the sink cascode gate 0.3 V above it
XP1   vcn   ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRn   vcn   vbn   vss  sky130_fd_pr__res_high_po w=0.35 l=250                                        $ 0.3 V of sink headroom
XN1   vbn   vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ L matches the tails and sinks

* fold cascode gate, 0.3 V below a PMOS diode
XP2   vpd   vpd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRp   vpd   vcp   vss  sky130_fd_pr__res_high_po w=0.35 l=230                                        $ 0.25 V across the fold sources
XN2   vcp   vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode reference, 1.25 uA into poly
XP3   vref  ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRref vref  vss   vss  sky130_fd_pr__res_high_po w=0.35 l=280                                $ about 0.35 V, tracks the bias resistor

* ===========================================================================
* Input pair
* ===========================================================================

* Body tied to source (isolated p-well in deep n-well). With the body at vss
* the body effect scales the degeneration by 1 + gmb/gm and bends gm2.
XM1   fn    inp   sp   sp   sky130_fd_pr__nfet_01v8_lvt w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion for low 1/gm
XM2   fp    inn   sn   sn   sky130_fd_pr__nfet_01v8_lvt w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58

* degeneration
XRdeg sp    sn    vss  sky130_fd_pr__res_high_po w=1 l=205                                   $ 67 kOhm plus 2/gm of 8 kOhm gives 13.3 uS

* tails, 10 uA
XT1   sp    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58   $ 10 uA keeps gm2 linear over 0.35 V
XT2   sn    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58

* ===========================================================================
* Folded cascode
* ===========================================================================

* Fold the pair so that its drains sit near vdd. Unfolded, the pair left
* triode when an output fell 0.3 V while its input rose 0.15 V.

* fold sources, 20 uA a side
XSPa  fp    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ carry the tail, the full signal and 5 uA
XSPb  fp    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSPc  fp    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSPd  fp    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSPe  fp    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNa  fn    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNb  fn    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNc  fn    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNd  fn    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNe  fn    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascodes
XC1   outp  vcp   fp   vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ density of the vpd diode
XC2   outn  vcp   fn   vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* NMOS cascodes and sinks, fixed 5 uA and CMFB 5 uA
XC3   outp  vcn   xp   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ density of the vbn diode
XC4   outn  vcn   xn   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK1   xp    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ about half the sink current
XK2   xn    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XK3   xp    vcm   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 8x the error amplifier diode
XK4   xn    vcm   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ===========================================================================
* Common-mode feedback
* ===========================================================================

* followers keep the sense resistors off the integrating nodes
XF1   vdd   outp  up   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ lvt for headroom at a 0.6 V output
XF2   vdd   outn  un   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3   up    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ twice the largest divider current
XF4   un    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense divider, bypassed so the loop sees no slow pole here
XRs1  up    cms   vss  sky130_fd_pr__res_high_po w=0.35 l=1000                               $ 1 MOhm, 0.6 V differential costs 0.3 uA
XRs2  un    cms   vss  sky130_fd_pr__res_high_po w=0.35 l=1000
XCs1  up    cms   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCs2  un    cms   sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gate resistor
* The phase-margin testbench opens this resistor and breaks the loop here, so
* keep the name and the nodes.
XRg   cms   cmg   vss  sky130_fd_pr__res_high_po w=1 l=4

* error amplifier, ref side drives the sinks
XA0   ta    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XA1   da    cmg   ta   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ lvt for a 0.3 V input common mode
XA2   vcm   vref  ta   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3   da    da    vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ diode load keeps the amplifier gain low
XA4   vcm   vcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
* These caps set the common-mode loop's dominant pole on the outputs. They
* add 0.26 pF, about 1 % of C2, to the differential load.
XCc1  outp  vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                               $ 0.5 pF
XCc2  outn  vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ===========================================================================
* Wire loads, estimated
* ===========================================================================
C1    outp  vss 20f
C2    outn  vss 20f
C3    sp    vss 10f
C4    sn    vss 10f
C5    fp    vss 10f
C6    fn    vss 10f
C7    cms   vss 10f
C8    vcm   vss 5f
C9    ib    vss 5f
C10   vbn   vss 5f
C11   vcp   vss 5f
C12   vcn   vss 5f
.ends gmint
