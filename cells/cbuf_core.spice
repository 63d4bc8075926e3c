* ---------------------------------------------------------------------------
* cbuf_core.spice   matched cascode core of the current buffer
* ---------------------------------------------------------------------------
* R_ind = R_s + 1/gm_n - 1/gm_c, with each MN gate crossed to the other
* side's MC source by the level above. MN and MC carry one current, and each
* sits in its own isolated p-well with the body on its source, so their 1/gm
* terms nearly cancel and R_s sets most of R_ind. ap and an are the chopped
* pin nodes, op and on the buffer side of the output chopper. Junction
* areas of the wide devices are those of shared-diffusion fingers.
.subckt cbuf_core vdd vss ap an op on xp xn gate1 gate2 vc vd vcp ib cmfb

* series resistors R_s
XRS1   ap      s1      vss  sky130_fd_pr__res_high_po w=5.73 l=6.7                                                $ about 450 Ohm, keeps R_ind positive while MC's 1/gm exceeds MN's
XRS2   an      s2      vss  sky130_fd_pr__res_high_po w=5.73 l=6.7

* common-gate pair, isolated p-wells
XMN1a  xp      gate1   s1      s1   sky130_fd_pr__nfet_01v8_lvt w=800   l=0.5  ad=116     as=116     pd=812     ps=812      $ two halves, W/L 3200 for the lowest Vgs, short for a small crossed-node capacitance
XMN1b  xp      gate1   s1      s1   sky130_fd_pr__nfet_01v8_lvt w=800   l=0.5  ad=116     as=116     pd=812     ps=812   
XMN2a  xn      gate2   s2      s2   sky130_fd_pr__nfet_01v8_lvt w=800   l=0.5  ad=116     as=116     pd=812     ps=812   
XMN2b  xn      gate2   s2      s2   sky130_fd_pr__nfet_01v8_lvt w=800   l=0.5  ad=116     as=116     pd=812     ps=812   

* crossed cascodes, matched to MN, isolated p-wells
XMC1   yp      vc      xp      xp   sky130_fd_pr__nfet_01v8_lvt w=400   l=0.5  ad=58      as=58      pd=406     ps=406      $ MN's current at half its width for a fast crossed node; 1/gm_c exceeds 1/gm_n by 120 to 260 Ohm
XMC2   yn      vc      xn      xn   sky130_fd_pr__nfet_01v8_lvt w=400   l=0.5  ad=58      as=58      pd=406     ps=406   

* second cascodes
* MC's drain must not follow the C1 node, or the crossed gate turns that node
* into a negative resistance.
XMD1   op      vd      yp      vss  sky130_fd_pr__nfet_01v8_lvt w=150   l=3    ad=21.75   as=21.75   pd=156     ps=156      $ weak inversion, about 0.05 V of Vdsat, long for gain
XMD2   on      vd      yn      vss  sky130_fd_pr__nfet_01v8_lvt w=150   l=3    ad=21.75   as=21.75   pd=156     ps=156   

* PMOS sources on the reference diode, CMFB trims
XMB0   ib      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=16   ad=11.6    as=11.6    pd=80.58   ps=80.58    $ 10 uA, gm/I about 5
XMP1   pp      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20    l=16   ad=5.8     as=5.8     pd=40.58   ps=40.58    $ 5 uA of MN's 7.5 uA, gm/I about 5 for noise
XMP2   pn      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20    l=16   ad=5.8     as=5.8     pd=40.58   ps=40.58
XMR1   pp      cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ CMFB trim, 2.5 uA held by the input common-mode loop
XMR2   pn      cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58
XMPC1  op      vcp     pp      vdd  sky130_fd_pr__pfet_01v8_lvt w=100   l=1    ad=14.5    as=14.5    pd=103     ps=103      $ low Vdsat, holds MP against the swing
XMPC2  on      vcp     pn      vdd  sky130_fd_pr__pfet_01v8_lvt w=100   l=1    ad=14.5    as=14.5    pd=103     ps=103   
.ends cbuf_core
