* cbuf_core_mirror   current gain of the buffer core with ideal bias
* ---------------------------------------------------------------------------
* cbuf_core_mirror.sp   pin current to output current of the core
* ---------------------------------------------------------------------------
.include cells/cbuf_core.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Iib    ib     0      10u

* PMOS cascode and trim gates from diodes of the bias leaf's sizes at their
* own currents, so that they follow the corner as in the buffer
XPC    vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=7.5   l=16  ad=2.18  as=2.18  pd=16.08  ps=16.08
Ivcp   vcp    0      2.5u
XMDa   cmfb   cmfb   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=16  ad=2.9   as=2.9   pd=20.58  ps=20.58
Icmfb  cmfb   0      2.5u

* MC's gate sits on the bias leaf's replicas of MC and MN at their own
* current, with the source held where the pins work (about I_MN R_in), so
* the stack keeps its voltages at every corner.
XMCR   vc     vc     xr     xr   sky130_fd_pr__nfet_01v8_lvt w=133.3 l=0.5 ad=38.66 as=38.66 pd=267.2  ps=267.2
XMNR   xr     xr     sr     sr   sky130_fd_pr__nfet_01v8_lvt w=533.3 l=0.5 ad=154.7 as=154.7 pd=1067.2 ps=1067.2
Vsr    sr     0      0.15
Ivc    vdd    vc     2.5u

* MD's gate puts MC's drain 0.11 V above the replica of its source, as the
* bias leaf does.
Byd    yd     0      v = v(xr) + 0.11
XMDR   vd     vd     yd     0    sky130_fd_pr__nfet_01v8_lvt w=50    l=3   ad=14.5  as=14.5  pd=100.58 ps=100.58
Ivd    vdd    vd     2.5u

* ---------------------------------------------------------------------------
* Pins and outputs
* ---------------------------------------------------------------------------
* The pins are pulled by current sinks, so MN carries exactly the drive and
* the crossed gates cannot change it. The outputs sit at the common mode
* that the buffer's CMFB holds, 0.42 V above the replica of MN's drain.
Vamp   ap     sinkp  0
Vamn   an     sinkn  0
Isinkp sinkp  0      7.5u
Isinkn sinkn  0      7.5u
Bcm    ocm    0      v = v(xr) + 0.42
Voutp  ocm    op     0
Voutn  ocm    on     0

Xdut   vdd 0 ap an op on xp xn xn xp vc vd vcp ib cmfb cbuf_core

.control
set num_threads=1

* 0.5 uA of differential pin current each way
alter Isinkp dc = 7.75u
alter Isinkn dc = 7.25u
op
let now = i(vamp)
echo "ap_pos_a $&now" > cbuf_core_mirror.txt
let now = i(vamn)
echo "an_pos_a $&now" >> cbuf_core_mirror.txt
let now = i(voutp)
echo "op_pos_a $&now" >> cbuf_core_mirror.txt
let now = i(voutn)
echo "on_pos_a $&now" >> cbuf_core_mirror.txt

alter Isinkp dc = 7.25u
alter Isinkn dc = 7.75u
op
let now = i(vamp)
echo "ap_neg_a $&now" >> cbuf_core_mirror.txt
let now = i(vamn)
echo "an_neg_a $&now" >> cbuf_core_mirror.txt
let now = i(voutp)
echo "op_neg_a $&now" >> cbuf_core_mirror.txt
let now = i(voutn)
echo "on_neg_a $&now" >> cbuf_core_mirror.txt
.endc
.end
