* offset.sp   input-referred offset before trim, both switch states
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/fbdac.spice
.include cells/trimdac.spice
.include cells/tsushuntmod.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

Vdd    vdd   0      {vdd}
Vbg    bg    0      1.2
XRbias bg    rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0     0
Fcopy  vdd   ibias  Vsense 1
Xbias  vdd 0 ibias ib_cbuf ib_gm ib_dac ib_trim bias

* ---------------------------------------------------------------------------
* Front end as in the modulator
* ---------------------------------------------------------------------------

Vshunt sh    0      dc 0
Rshp   sh    inp    10
Rshn   0     inn    10
Vcal   cal   0      dc 0

Xin    inp inn cal in_p in_n vdd 0 tsushuntmod_input
Xtrim  vdd 0 ib_trim t0 t1 t2 t3 t4 t5 in_p in_n trimdac
Xcbuf  vdd 0 in_p in_n v1n v1p ib_cbuf vdd 0 cbuf
Xgm    vdd 0 v1p v1n v2p v2n ib_gm gmint
Xdac   vdd 0 ib_dac d db v1n v1p v2n v2p fbdac
XC1a   v1p v1n sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   v1n v1p sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* trim at mid-scale (32)
Rt5    t5    vdd    1k
Rt4    t4    0      1k
Rt3    t3    0      1k
Rt2    t2    0      1k
Rt1    t1    0      1k
Rt0    t0    0      1k

* DAC held, second integrator held at its common mode
Vd     d     0      dc {vdd}
Vdb    db    0      dc 0
Vv2p   v2p   0      dc 0.9
Vv2n   v2n   0      dc 0.9

* ---------------------------------------------------------------------------
* Servo
* ---------------------------------------------------------------------------

* Draws from in_p into in_n the current that nulls v1, so the operating
* point carries no differential output current. The null current, taken
* with the DAC at each level and averaged, is the modulator's mean error.
Gserv  in_p  in_n   v1p v1n 1e-4

.control
set num_threads=1

* normal state, shunt at 0 and at +10 mV; scripts/measure.py scales the
* null currents to volts of input by the step it reads back
op
let vsup = v(vdd)
set vsup = "$&vsup"
set step = 0.01
echo "step_v $step" > offset_null.txt
let inull = 1e-4*(v(v1p)-v(v1n))
echo "normal_d1 $&inull" >> offset_null.txt
alter vd dc=0
alter vdb dc=$vsup
op
let inull = 1e-4*(v(v1p)-v(v1n))
echo "normal_d0 $&inull" >> offset_null.txt
alter vshunt dc=$step
op
let inull = 1e-4*(v(v1p)-v(v1n))
echo "step_d0 $&inull" >> offset_null.txt
alter vd dc=$vsup
alter vdb dc=0
op
let inull = 1e-4*(v(v1p)-v(v1n))
echo "step_d1 $&inull" >> offset_null.txt

* calibration state
alter vshunt dc=0
alter vcal dc=$vsup
op
let inull = 1e-4*(v(v1p)-v(v1n))
echo "cal_d1 $&inull" >> offset_null.txt
alter vd dc=0
alter vdb dc=$vsup
op
let inull = 1e-4*(v(v1p)-v(v1n))
echo "cal_d0 $&inull" >> offset_null.txt
.endc
.end
