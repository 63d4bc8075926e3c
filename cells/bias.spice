* ---------------------------------------------------------------------------
* bias.spice   reference current distribution
* ---------------------------------------------------------------------------
* Every mirror leg is a repeated W=1 L=4 unit under a W=1 L=1 cascode, so
* the narrow-width shift of Vth cancels in every ratio. The DAC leg alone is
* 4 % longer to centre I1, which keeps its ratio within 0.3 % over the corners.
.subckt bias vdd vss ibias ib_cbuf ib_gm ib_dac ib_trim

* input, 4 units (10 uA), wide-swing cascode
XM1a  n1a   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long for matching
XM1b  n1b   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1c  n1c   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1d  n1d   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2a  ibias vcn   n1a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds the units at the outputs' Vds
XM2b  ibias vcn   n1b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2c  ibias vcn   n1c vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2d  ibias vcn   n1d vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, 2.5 uA
* M5 has no cascode: one gated by vcn would hold the block at zero current.
XM5   vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ short L keeps |Vgs| low when cold
XM7   vcn   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8   vcn   vcn   vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one Vgs plus about 0.25 V

* ib_cbuf, 4 units (10 uA)
XM10a n10a  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10b n10b  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10c n10c  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10d n10d  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11a ib_cbuf vcn n10a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11b ib_cbuf vcn n10b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11c ib_cbuf vcn n10c vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11d ib_cbuf vcn n10d vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_gm, 2 units (5 uA)
XM12a n12a  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12b n12b  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13a ib_gm vcn   n12a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13b ib_gm vcn   n12b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_dac, 2.42 uA, sets I1 and I2
XM14  n14   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.968 of a unit, I1 at full-scale input current
XM15  ib_dac vcn  n14 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_trim, 1 unit (2.5 uA)
XM16  n16   ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17  ib_trim vcn n16 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
C1    ibias vss 10f
C2    vcn   vss 10f
C3    vbp   vss 5f
.ends bias
