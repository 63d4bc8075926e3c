* switch_ron.sp   on-resistance of the four input switches
.include cells/tsushuntmod.spice

Vdd    vdd   0      {vdd}
Vcal   cal   0      dc 0

* The shunt holds the pins at ground and the buffer holds the far ends of
* the resistors at its input level, so about 16 uA flows as in use.
Vshp   inp   0      dc 0
Vshn   inn   0      dc 0
Vxp    in_p  0      dc 0.32
Vxn    in_n  0      dc 0.32
Xin    inp inn cal in_p in_n vdd 0 tsushuntmod_input

.control
set num_threads=1
save v(xin.rp) v(xin.rn) v(inp) v(inn) i(vxp) i(vxn) v(vdd)

* use: Sp and Sn closed
op
wrdata switch_ron_use.txt v(xin.rp) v(xin.rn) v(inp) v(inn) i(vxp) i(vxn)

* calibration: Sgp and Sgn closed
let vsup = v(vdd)
alter vcal dc=$&vsup
op
wrdata switch_ron_cal.txt v(xin.rp) v(xin.rn) v(inp) v(inn) i(vxp) i(vxn)
.endc
.end
