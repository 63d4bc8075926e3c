# bias: zero-current state at power-up

The first bias block took the cascode gate vcn from a branch (M5, M6, M7, M8) whose own leg on the ibias mirror was cascoded by vcn. With vcn at 0 V that leg could not conduct, so vbp stayed at vdd, M7 stayed off and vcn stayed at 0 V. In cbuf_startup the whole block held zero current through the supply ramp and the buffer inputs stayed at 0 V (settle_us reported as the 30 us run length at every corner).

M5 now drives vbp directly, without the cascode. As soon as IBIAS raises ibias, M5 pulls vbp down, M7 charges vcn and the input cascodes open. cbuf_startup then settles in 1.76 us at tt and 2.05 us at ss_cold (signoff sim, schematic).
