* model_dac   feedback DAC currents from the bias chain
* ---------------------------------------------------------------------------
* model_dac.sp   both output pairs at both levels, fed by bias
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/fbdac.spice

* ---------------------------------------------------------------------------
* Supply, reference and data
* ---------------------------------------------------------------------------

Vdd    vdd   0      {vdd}
Vbg    bg    0      1.2
XRbias bg    rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0     0
Fcopy  vdd   ibias  Vsense 1
Xbias  vdd   0      ibias ib_cbuf ib_gm ib_dac ib_trim bias
Vcbuf  ib_cbuf vdd  0
Vgm    ib_gm vdd    0
Vtrim  ib_trim vdd  0
Vd     d     0      dc {vdd}
Vdb    db    0      dc 0

* integrator nodes held at mid-supply
Vo1p   o1p   0      {vdd/2}
Vo1n   o1n   0      {vdd/2}
Vo2p   o2p   0      {vdd/2}
Vo2n   o2n   0      {vdd/2}

Xdut   vdd   0      ib_dac d db o1p o1n o2p o2n fbdac

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* Each current is what the DAC drives into its node.
.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
let now = i(vo1p)
echo "o1p_high_a $&now" > model_dac.txt
let now = i(vo1n)
echo "o1n_high_a $&now" >> model_dac.txt
let now = i(vo2p)
echo "o2p_high_a $&now" >> model_dac.txt
let now = i(vo2n)
echo "o2n_high_a $&now" >> model_dac.txt

alter vd dc=0
alter vdb dc=$vsup
op
let now = i(vo1p)
echo "o1p_low_a $&now" >> model_dac.txt
let now = i(vo1n)
echo "o1n_low_a $&now" >> model_dac.txt
let now = i(vo2p)
echo "o2p_low_a $&now" >> model_dac.txt
let now = i(vo2n)
echo "o2n_low_a $&now" >> model_dac.txt
.endc
.end
