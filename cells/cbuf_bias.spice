* ---------------------------------------------------------------------------
* cbuf_bias.spice   bias, sink and common-mode loops of the buffer
* ---------------------------------------------------------------------------
* sense is the gate of the common-mode follower, joined to node common by the
* level above. Its testbench breaks the tracking loop there.
.subckt cbuf_bias vdd vss ib vcp vcn common sense cmfb outp outn

* mirror references
XMB1   vbn     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA, a quarter of ib
XMB2   vbn     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58    $ 2.5 uA, density of every sink
XMB3   vcp     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58    $ 2.5 uA into the cascode diode
XMB4   vcp     vcp     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8   l=4    ad=0.232   as=0.232   pd=2.18    ps=2.18     $ narrow, leaves about 0.45 V on the sources

* cascode gates
XMB5   vcn     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA into the vcn stack
XMB6   vcn     vcn     common  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58     $ long, about 0.8 V above node common
XMB7   vkc     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16   ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 2.5 uA into the sink cascode diode
XMB8   vkc     vkc     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58     $ five times the sink density, about 0.2 V of sink Vds

* node-common sink, cascoded
* The sink must follow only the bias current. Its own output conductance
* would move MF against MN with the input common mode and bend R_ind.
XMK1   dk1     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=30.6  l=4    ad=8.874   as=8.874   pd=61.78   ps=61.78    $ MF plus MO of one side each, R_ind centred
XMK2   dk2     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=30.6  l=4    ad=8.874   as=8.874   pd=61.78   ps=61.78
XMK3   dk3     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=30.6  l=4    ad=8.874   as=8.874   pd=61.78   ps=61.78
XMK4   dk4     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=30.6  l=4    ad=8.874   as=8.874   pd=61.78   ps=61.78
XMKC1  common  vkc     dk1     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.5  ad=17.4    as=17.4    pd=120.58  ps=120.58   $ weak inversion, fits in 0.35 V
XMKC2  common  vkc     dk2     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.5  ad=17.4    as=17.4    pd=120.58  ps=120.58
XMKC3  common  vkc     dk3     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.5  ad=17.4    as=17.4    pd=120.58  ps=120.58
XMKC4  common  vkc     dk4     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.5  ad=17.4    as=17.4    pd=120.58  ps=120.58
XMK5   common  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58    $ returns the vcn branch

* common-mode tracking
* The follower copies node common, and XRS turns its move into a change of
* the reference current, so every current of the buffer scales with the
* input common mode and MF stays a fixed share of MN at signal frequency.
XMCB   yf      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=16   ad=1.45    as=1.45    pd=10.58   ps=10.58    $ 1.25 uA follower bias
XMCF   vss     sense   yf      vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58    $ follower, node common plus 0.65 V
XRS    yf      ib      vss  sky130_fd_pr__res_high_po w=0.35 l=1250                                              $ 1.15 MOhm, sets R_inc near 0.8 MOhm

* output common-mode feedback
* Each output has its own sense pair, split at the sources by XRD so that it
* stays linear while that output is 0.15 V or more from vref at the ends of
* the integrator's swing. Undegenerated pairs in weak inversion saturate
* there, the loop loses its gain and the outputs' common mode rises into the
* PMOS cascodes. XMU supplies most of the current that XMS2 and XMS4 draw, so
* XMD carries only about the trim current and the pairs stay near balance,
* which keeps the common-mode error of the degenerated pairs to tens of mV.
XRV1   vdd     vref    vss  sky130_fd_pr__res_high_po w=1 l=1100                                                 $ 2.5 uA divider, vref = vdd/2
XRV2   vref    vss     vss  sky130_fd_pr__res_high_po w=1 l=1100
XMT1   s1a     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58    $ 2.5 uA, half of a pair's tail
XMT2   s1b     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58
XMT3   s2a     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58
XMT4   s2b     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58
XRD1   s1a     s1b     vss  sky130_fd_pr__res_high_po w=0.35 l=88                                                $ 80 kOhm, 2.5 uA across it is 0.2 V of linear range
XRD2   s2a     s2b     vss  sky130_fd_pr__res_high_po w=0.35 l=88
XMS1   vdd     outp    s1a     vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58    $ weak inversion, 2/gm small beside XRD
XMS2   cmfb    vref    s1b     vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XMS3   vdd     outn    s2a     vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XMS4   cmfb    vref    s2b     vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XMU    cmfb    ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=13.2  l=16   ad=3.828   as=3.828   pd=26.98   ps=26.98    $ 3.3 uA of the 5 uA that XMS2 and XMS4 draw
XMD    cmfb    cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=8    ad=1.45    as=1.45    pd=10.58   ps=10.58    $ ratio 1 to XMR, about 1.7 uA

* common-mode compensation
* The next stage loads the outputs mostly in the differential mode, so the
* CMFB loop needs its own capacitance here to keep its crossover low.
XCC1   outp    vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                  $ 3.2 pF, dominant CM pole
XCC2   outn    vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire loads, estimated
CW1    common  vss     20f
CW2    cmfb    vss     5f
CW3    s1a     vss     3f
CW4    s2a     vss     3f
CW5    vref    vss     5f
CW6    vcn     vss     5f
CW7    vcp     vss     5f
CW8    vbn     vss     5f
CW9    vkc     vss     5f
CW10   yf      vss     5f
CW11   ib      vss     10f
.ends cbuf_bias
