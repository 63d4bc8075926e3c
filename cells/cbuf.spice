* ---------------------------------------------------------------------------
* cbuf.spice   fully differential current buffer, first integrator input
* ---------------------------------------------------------------------------
* R_ind = 1/gm_n - 1/gm_f, with the gates of MN crossed to the fold nodes.
* The matched core is drawn and its leaf carries no wire loads, so decks take
* cbuf_core and cbuf_bias from the sign-off netlists and this level from here.
.subckt cbuf vdd vss inp inn outp outn ib ch chb

Xcore  vdd vss inp inn outp outn fold1 fold2 fold2 fold1 common ib vcp vcn cmfb cbuf_core
Xbias  vdd vss ib vcp vcn common common cmfb outp outn cbuf_bias
.ends cbuf
