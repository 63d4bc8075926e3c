# cbuf: HD2 from the common-mode slope of R_ind

## Cause

The cbuf_lin bench sweeps the shunt from -60 to +60 mV on inp with inn grounded and fits the buffer's differential output current with a fifth-order polynomial. On the first cut it read HD2 of -74.0 dBc at tt, -72.3 dBc at ss_cold, -74.3 dBc at ff_hot, -73.1 dBc at sf_cold and -68.2 dBc at fs_hot at 50 mV, against the -90 dBc of the hd2 row. With inn grounded the shunt's common mode is half the signal, and R_ind followed it at about 295 Ohm/V at tt. MF carried I_MP - I_MN with MP fixed, so a common-mode pin current of 0.9 % of MN's current moved MF by the same amount in the other direction, and R_ind moved about ten times faster than MN's current.

## Fix

The reference current of the buffer now tracks the input common mode (the note on the buffer's CMRR describes the circuit), so MF stays a fixed share of MN at signal frequency, and the node-common sink is cascoded. R_ind then moves by about 2 Ohm between -50 and +50 mV of common mode at tt, against 30 Ohm before.

## Attempts

Each line is `signoff sim signoff/tsushuntmod.toml cbuf_lin --corner C` at the five corners on the schematic, in dBc at 50 mV.

| Attempt | Change | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 1 | tracking of ib, sink cascoded | -89.4 | -83.5 | -91.7 | -85.7 | -72.0 |
| 2 | MPC 96/1, PMOS on ib at L = 16, sink 30.6 um | -90.9 | -85.3 | -92.0 | -87.8 | -76.0 |
| 3 | as 2, vcn branch fed from a low-Vdsat PMOS mirror | -85.5 | -81.4 | -87.6 | -82.9 | -75.9 |

Attempt 2 is kept. Attempt 3 was meant to stop the vcn branch's source XMB5 from leaving saturation at fs_hot, and made every corner worse. Other single changes were tried at fs_hot and kept none: XMB4 at W = 1.4 (vcp higher) gave -72.6 dBc, XMB6 at W = 2.5 (vcn lower) -72.2 dBc, and XRS at two and four times its length -76.5 and -76.8 dBc, while the worst CMRR sample fell to 46.9 and 39.8 dB.

## What is left

HD2 still misses at ss_cold, sf_cold and fs_hot, and the hd2 row stays pending. At fs_hot the miss does not follow the common-mode pin current, since a four times higher R_inc leaves it at -76.8 dBc. At the same process and temperature but 1.98 V the sweep reads -90.1 dBc, so it is a headroom effect at 1.62 V. Every PMOS on ib runs at a Vdsat near 0.41 V there, MPC keeps about 30 mV of margin at +50 mV, and XMB5 sits at the edge of saturation. The device that dominates at ss_cold has not been found.
