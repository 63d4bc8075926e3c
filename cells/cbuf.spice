* ---------------------------------------------------------------------------
* cbuf.spice   fully differential current buffer, first integrator input
* ---------------------------------------------------------------------------
.subckt cbuf vdd vss inp inn outp outn ib

* reference and bias
XMB0   ib      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20    l=8    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ receives 10 uA, gm/I about 5
XMB1   vbn     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=8    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 2.5 uA, a quarter of ib
XMB2   vbn     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 2.5 uA, density of every sink
XMB3   vcp     vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 2.5 uA into the cascode diode
XMB4   vcp     vcp     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8   l=4    ad=0.232   as=0.232   pd=2.18    ps=2.18   $ narrow, leaves about 0.45 V on the sources
XMB5   vcn     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=8    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 2.5 uA into the vcn stack
XMB6   vcn     vcn     common  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58   $ long, about 0.8 V above node common
XRV1   vdd     vref    vss  sky130_fd_pr__res_high_po w=1 l=1100                   $ 2.5 uA divider, vref = vdd/2
XRV2   vref    vss     vss  sky130_fd_pr__res_high_po w=1 l=1100

* drain current sources
XMP1   sp1     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=64.9  l=8    ad=18.821  as=18.821  pd=130.38  ps=130.38   $ gm/I about 5 for low noise, L=8 for matching
XMP2   sp2     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=64.9  l=8    ad=18.821  as=18.821  pd=130.38  ps=130.38   $ gm/I about 5 for low noise, L=8 for matching
XMPC1  fold1   vcp     sp1     vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=0.5  ad=9.28    as=9.28    pd=64.58   ps=64.58   $ wide and short, low Vdsat
XMPC2  fold2   vcp     sp2     vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=0.5  ad=9.28    as=9.28    pd=64.58   ps=64.58   $ wide and short, low Vdsat

* common-gate input pair
XMN1   fold1   fold2   inp     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=2    ad=17.4    as=17.4    pd=120.58  ps=120.58   $ weak inversion, gm/I about 20
XMN2   fold2   fold1   inn     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=2    ad=17.4    as=17.4    pd=120.58  ps=120.58   $ weak inversion, gm/I about 20

* folded diodes, the -1/gm_p term
XMF1   df1     fold1   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9 as=60.9 pd=420.58 ps=420.58   $ wide for gm_p above gm_n, large area for offset
XMF2   df2     fold2   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9 as=60.9 pd=420.58 ps=420.58   $ wide for gm_p above gm_n, large area for offset
XMFC1  fold1   vcn     df1     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ gives MF the Vds of MO
XMFC2  fold2   vcn     df2     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ gives MF the Vds of MO

* common-node sink, input common-mode loop
XMK1   common  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=29.9  l=4    ad=8.671   as=8.671   pd=60.38   ps=60.38   $ 4 x 16.7 uA, matches MF plus MO
XMK2   common  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=29.9  l=4    ad=8.671   as=8.671   pd=60.38   ps=60.38
XMK3   common  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=29.9  l=4    ad=8.671   as=8.671   pd=60.38   ps=60.38
XMK4   common  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=29.9  l=4    ad=8.671   as=8.671   pd=60.38   ps=60.38
XMK5   common  vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ returns the vcn branch

* output mirrors
XMO1   dn1     fold1   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9 as=60.9 pd=420.58 ps=420.58   $ copy of MF, unity gain, large area for offset
XMO2   dn2     fold2   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9 as=60.9 pd=420.58 ps=420.58   $ copy of MF, unity gain, large area for offset
XMNC1  outp    vcn     dn1     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ long for output resistance
XMNC2  outn    vcn     dn2     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ long for output resistance

* output current sources
XMQ1   so1     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=30    l=8    ad=8.7     as=8.7     pd=60.58   ps=60.58   $ 15 uA fixed part, gm/I about 5
XMQ2   so2     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=30    l=8    ad=8.7     as=8.7     pd=60.58   ps=60.58   $ 15 uA fixed part, gm/I about 5
XMR1   so1     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=4    ad=0.725   as=0.725   pd=5.58    ps=5.58   $ CMFB trim, about 2.5 uA
XMR2   so2     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=4    ad=0.725   as=0.725   pd=5.58    ps=5.58   $ CMFB trim, about 2.5 uA
XMQC1  outp    vcp     so1     vdd  sky130_fd_pr__pfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ long for output resistance
XMQC2  outn    vcp     so2     vdd  sky130_fd_pr__pfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ long for output resistance

* output common-mode feedback
XMT1   tail1   vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 2.5 uA tail
XMT2   tail2   vbn     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=4    ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 2.5 uA tail
XMS1   vdd     outp    tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58   $ weak inversion, wide input range
XMS2   cmfb    vref    tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XMS3   vdd     outn    tail2   vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XMS4   cmfb    vref    tail2   vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XMD    cmfb    cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=4    ad=0.725   as=0.725   pd=5.58    ps=5.58   $ ratio 1 to XMR

* common-mode compensation
* The next stage loads the outputs mostly in the differential mode, so the
* CMFB loop needs its own capacitance here to keep its crossover low.
XCC1   outp    vss     sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4       $ 1 pF, dominant CM pole
XCC2   outn    vss     sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire loads, estimated
CW1    fold1   vss     10f
CW2    fold2   vss     10f
CW3    common  vss     20f
CW4    sp1     vss     5f
CW5    sp2     vss     5f
CW6    dn1     vss     5f
CW7    dn2     vss     5f
CW8    df1     vss     5f
CW9    df2     vss     5f
CW10   so1     vss     5f
CW11   so2     vss     5f
CW12   cmfb    vss     5f
CW13   tail1   vss     3f
CW14   tail2   vss     3f
CW15   vref    vss     5f
CW16   vcn     vss     5f
CW17   vcp     vss     5f
CW18   vbn     vss     5f
.ends cbuf
