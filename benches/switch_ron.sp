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

* use: Sp and Sn closed
op
let rsp = (v(xin.rp) - v(inp))/(-i(vxp))
let rsn = (v(xin.rn) - v(inn))/(-i(vxn))
set rsp = "$&rsp"
set rsn = "$&rsn"

* calibration: Sgp and Sgn closed
let vsup = v(vdd)
alter vcal dc=$&vsup
op
let rgp = v(xin.rp)/(-i(vxp))
let rgn = v(xin.rn)/(-i(vxn))

let worst = max(max($rsp, $rsn), max(rgp, rgn))
echo "ron_sp_ohm = $rsp"
echo "ron_sn_ohm = $rsn"
echo "ron_sgp_ohm = $&rgp"
echo "ron_sgn_ohm = $&rgn"
echo "ron_ohm = $&worst"
.endc
.end
