* ---------------------------------------------------------------------------
* comp.spice   StrongARM comparator with NAND SR latch
* ---------------------------------------------------------------------------
.subckt comp vdd vss inp inn clk q qb

* ===========================================================================
* StrongARM latch
* ===========================================================================

* tail and input pair
XM0   tail  clk   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1   dp    inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt for the 0.6 V input common mode
XM2   dn    inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, setb falls when inp is higher
XM3   setb  rstb  dp   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   rstb  setb  dn   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   setb  rstb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   rstb  setb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low
XS1   setb  clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS2   rstb  clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3   dp    clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ clears the pair drains, no memory
XS4   dn    clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ===========================================================================
* Output buffers
* ===========================================================================

* Buffer both sides with two inverters. With the latch straight on the
* StrongARM nodes, 1 mV inputs gave wrong or no decisions, because the
* latch loads the two nodes unequally depending on the state it holds.
XB1   sa    setb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2   sa    setb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3   sbuf  sa    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4   sbuf  sa    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5   ra    rstb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB6   ra    rstb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB7   rbuf  ra    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB8   rbuf  ra    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ===========================================================================
* NAND SR latch, holds through precharge
* ===========================================================================

* q = nand(sbuf, qb)
XQ1   q     sbuf  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2   q     qb    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3   q     sbuf  nq   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ4   nq    qb    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* qb = nand(rbuf, q)
XR1   qb    rbuf  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2   qb    q     vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3   qb    rbuf  nqb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4   nqb   q     vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ===========================================================================
* Wire loads, estimated
* ===========================================================================
C1    setb  vss 5f
C2    rstb  vss 5f
C3    dp    vss 3f
C4    dn    vss 3f
C5    tail  vss 3f
C6    q     vss 5f
C7    qb    vss 5f
C8    sa    vss 2f
C9    ra    vss 2f
C10   sbuf  vss 3f
C11   rbuf  vss 3f
.ends comp
