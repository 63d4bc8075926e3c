* ---------------------------------------------------------------------------
* cbuf.spice   fully differential current buffer, first integrator input
* ---------------------------------------------------------------------------
* The gates of MN are ports of the core so that this level can cross them
* to the other side's MC source and a testbench can break that line. The
* matched core is drawn and its leaf carries no wire loads, so decks take
* cbuf_core and cbuf_bias from the sign-off netlists and this level from here.
.subckt cbuf vdd vss inp inn outp outn ib ch chb

Xcore  vdd vss ap an op on xp xn xn xp vc vd vcp ib cmfb cbuf_core
Xbias  vdd vss ib inp inn ap an op on outp outn vc vd vcp cmfb ch chb cbuf_bias
.ends cbuf
