* fbdac_out   DAC output currents against the reference current
* ---------------------------------------------------------------------------
* fbdac_out.sp   output step of each pair with the DAC at both levels
* ---------------------------------------------------------------------------
.include cells/fbdac.spice

* ---------------------------------------------------------------------------
* Supply, reference and data
* ---------------------------------------------------------------------------
Vdd    vdd   0      {vdd}
Vref   ib    ibsink 0
Iref   ibsink 0     2.5u
Vd     d     0      dc {vdd}
Vdb    db    0      dc 0

* integrator nodes held at mid-supply
Vo1p   o1p   0      {vdd/2}
Vo1n   o1n   0      {vdd/2}
Vo2p   o2p   0      {vdd/2}
Vo2n   o2n   0      {vdd/2}

Xdut   vdd 0 ib d db o1p o1n o2p o2n fbdac

.control
set num_threads=1

* d high, then d low; each current is what the DAC drives into its node
op
let vsup = v(vdd)
set vsup = "$&vsup"
let iref = i(vref)
echo "ref_a $&iref" > fbdac_out.txt
let now = i(vo1p)
echo "o1p_high_a $&now" >> fbdac_out.txt
let now = i(vo1n)
echo "o1n_high_a $&now" >> fbdac_out.txt
let now = i(vo2p)
echo "o2p_high_a $&now" >> fbdac_out.txt
let now = i(vo2n)
echo "o2n_high_a $&now" >> fbdac_out.txt

alter vd dc=0
alter vdb dc=$vsup
op
let now = i(vo1p)
echo "o1p_low_a $&now" >> fbdac_out.txt
let now = i(vo1n)
echo "o1n_low_a $&now" >> fbdac_out.txt
let now = i(vo2p)
echo "o2p_low_a $&now" >> fbdac_out.txt
let now = i(vo2n)
echo "o2n_low_a $&now" >> fbdac_out.txt
.endc
.end
