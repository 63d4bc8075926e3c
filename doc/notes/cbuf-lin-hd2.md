# cbuf: HD2 of -68 to -74 dBc from the common-mode slope of R_ind

The cbuf_lin bench sweeps the shunt from -60 to +60 mV on inp with inn grounded and fits the buffer's differential output current with a fifth-order polynomial. At 50 mV it reads HD2 of -74.0 dBc at tt, -72.3 dBc at ss_cold, -74.3 dBc at ff_hot, -73.1 dBc at sf_cold and -68.2 dBc at fs_hot, against the -90 dBc of the hd2 row. HD3 is -93.2 dBc at fs_hot and lower at the other corners, so the hd3 row is met.

With inn grounded the shunt's common mode is half the signal, and R_ind follows it. At tt cbuf_rin reads 251.6, 267.2 and 281.1 Ohm at -50, 0 and +50 mV of common mode, a slope of about 295 Ohm/V. HD2 = (dR_ind/dV_cm) A / (4 R_in) then gives about -74.7 dBc at 50 mV, close to the sweep. MF carries I_MP - I_MN with MP fixed, so R_ind moves about ten times faster than MN's current (tsushuntmod architecture, section 3).

The fix is the fourth rule of the same section and is not built yet. The hd2 row stands in the pending list until it is.
