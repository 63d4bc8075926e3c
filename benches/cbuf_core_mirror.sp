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

* node common held where the buffer's sink keeps it, pins near 0.3 V
Vcom   common 0      0.3

* Cascode and trim gates come from diodes of the bias block's own sizes at
* their own currents, so that they follow the corner as in the buffer.
XMB4   vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18  ps=2.18
Ivcp   vcp    0      2.5u
XMB6   vcn    vcn    common 0    sky130_fd_pr__nfet_01v8_lvt w=1   l=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
Ivcn   vdd    vcn    2.5u
XMD    cmfb   cmfb   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5   l=8 ad=1.45  as=1.45  pd=10.58 ps=10.58
Icmfb  cmfb   0      2.5u

* ---------------------------------------------------------------------------
* Pins and outputs
* ---------------------------------------------------------------------------
* The pins are pulled by current sinks, so MN carries exactly the drive and
* the crossed gates cannot change it.
Vamp   inp    sinkp  0
Vamn   inn    sinkn  0
Isinkp sinkp  0      15u
Isinkn sinkn  0      15u
Voutp  outp   0      {vdd/2}
Voutn  outn   0      {vdd/2}

Xdut   vdd 0 inp inn outp outn fold1 fold2 fold2 fold1 common ib vcp vcn cmfb cbuf_core

.control
set num_threads=1

* 1 uA of differential pin current each way
alter Isinkp dc = 15.5u
alter Isinkn dc = 14.5u
op
let now = i(vamp)
echo "inp_pos_a $&now" > cbuf_core_mirror.txt
let now = i(vamn)
echo "inn_pos_a $&now" >> cbuf_core_mirror.txt
let now = i(voutp)
echo "outp_pos_a $&now" >> cbuf_core_mirror.txt
let now = i(voutn)
echo "outn_pos_a $&now" >> cbuf_core_mirror.txt

alter Isinkp dc = 14.5u
alter Isinkn dc = 15.5u
op
let now = i(vamp)
echo "inp_neg_a $&now" >> cbuf_core_mirror.txt
let now = i(vamn)
echo "inn_neg_a $&now" >> cbuf_core_mirror.txt
let now = i(voutp)
echo "outp_neg_a $&now" >> cbuf_core_mirror.txt
let now = i(voutn)
echo "outn_neg_a $&now" >> cbuf_core_mirror.txt
.endc
.end
