* ---------------------------------------------------------------------------
* cbuf_core.spice   matched core of the current buffer
* ---------------------------------------------------------------------------
* The gates of MN1 and MN2 are ports so that the level above can cross them
* to the fold nodes and a testbench can break that line.
.subckt cbuf_core vdd vss inp inn outp outn fold1 fold2 gate1 gate2 common ib vcp vcn cmfb

* reference diode
XMB0   ib      ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=16   ad=11.6    as=11.6    pd=80.58   ps=80.58    $ 10 uA plus the tracking current, gm/I about 5

* drain current sources
XMP1   sp1     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=129.8 l=16   ad=37.64   as=37.64   pd=260.18  ps=260.18   $ gm/I about 5 for noise, L=16 for the CMRR budget
XMP2   sp2     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=129.8 l=16   ad=37.64   as=37.64   pd=260.18  ps=260.18
XMPC1  fold1   vcp     sp1     vdd  sky130_fd_pr__pfet_01v8_lvt w=96    l=1    ad=27.84   as=27.84   pd=192.58  ps=192.58   $ low Vdsat, holds MP's current against the fold swing
XMPC2  fold2   vcp     sp2     vdd  sky130_fd_pr__pfet_01v8_lvt w=96    l=1    ad=27.84   as=27.84   pd=192.58  ps=192.58

* common-gate input pair
XMN1   fold1   gate1   inp     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=2    ad=17.4    as=17.4    pd=120.58  ps=120.58   $ weak inversion, gm/I about 20
XMN2   fold2   gate2   inn     vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=2    ad=17.4    as=17.4    pd=120.58  ps=120.58

* folded diodes, the -1/gm_p term
XMF1   df1     fold1   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9    as=60.9    pd=420.58  ps=420.58   $ gm_f above gm_n, large area for offset
XMF2   df2     fold2   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9    as=60.9    pd=420.58  ps=420.58
XMFC1  fold1   vcn     df1     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ gives MF the Vds of MO
XMFC2  fold2   vcn     df2     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58

* output mirrors
XMO1   dn1     fold1   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9    as=60.9    pd=420.58  ps=420.58   $ copy of MF, unity gain
XMO2   dn2     fold2   common  vss  sky130_fd_pr__nfet_01v8_lvt w=210   l=4    ad=60.9    as=60.9    pd=420.58  ps=420.58
XMNC1  outp    vcn     dn1     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ long for output resistance
XMNC2  outn    vcn     dn2     vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58

* output current sources
XMQ1   so1     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=16   ad=17.4    as=17.4    pd=120.58  ps=120.58   $ 15 uA fixed part, tracks MP
XMQ2   so2     ib      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=16   ad=17.4    as=17.4    pd=120.58  ps=120.58
XMR1   so1     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=8    ad=1.45    as=1.45    pd=10.58   ps=10.58    $ CMFB trim, about 2.5 uA, area for matching
XMR2   so2     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=5     l=8    ad=1.45    as=1.45    pd=10.58   ps=10.58
XMQC1  outp    vcp     so1     vdd  sky130_fd_pr__pfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58   $ long for output resistance
XMQC2  outn    vcp     so2     vdd  sky130_fd_pr__pfet_01v8_lvt w=80    l=2    ad=23.2    as=23.2    pd=160.58  ps=160.58
.ends cbuf_core
