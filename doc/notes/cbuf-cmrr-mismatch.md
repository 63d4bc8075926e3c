# cbuf: CMRR limited by mismatch of the common-mode current path

## First cut

A common-mode current at the buffer pins moves MN1 and MN2 together. In the first cut the drain sources MP were fixed, so the same current left MF through node common with the opposite sign, was copied by MO to the outputs, and was taken back there by the small CMFB trim devices XMR1 and XMR2. Any mismatch of MF against MO, or of XMR1 against XMR2, turned that current into a differential output. Three attempts on the old figure, which divided the output by the common-mode pin current alone, are kept below for the record.

| Attempt | Change | cmrr_db, old figure |
|---|---|---|
| 1 | MF and MO at W/L = 70/2 | 11.1 to 47.7 dB |
| 2 | MF and MO at W/L = 210/4, PMOS sources at L = 8 | 9.3 to 44.9 dB |
| 3 | as 2, MF and MO bodies tied to node common (not kept) | 9.9 to 73.9 dB |

The note on the CMRR figure explains the corrected figure. On it the first cut reads 37.8 to 67.1 dB over the 30 fixed-seed samples at tt, with 14 samples below 45 dB. The rows below are a new case on the corrected figure, with attempts of their own.

## Fix

Every current of the buffer now scales with the input common mode. The follower XMCF copies node common, and XRS turns its move into a change of the reference current at node ib. MP, MQ, the node-common sink and the CMFB tails all mirror ib, so MF stays a fixed share of MN and MQ follows MO when a common-mode pin current moves MN. The output common-mode current that the trim devices must take back is then a few per cent of what it was. The sink MK is cascoded so that its own output conductance no longer moves MF against MN.

## Attempts on the corrected figure

All runs are `signoff sim signoff/tsushuntmod.toml cbuf_cmrr --corner tt --samples 30` on the schematic, 45 dB needed in every sample.

| Attempt | Change | cmrr_db |
|---|---|---|
| 1 | tracking of ib through XMCF and XRS (1.15 MOhm), sink cascoded by XMKC | 45.1 to 84.8 dB |
| 2 | as 1, with MPC at W/L = 96/1 for headroom at fs_hot | 45.5 to 78.3 dB |
| 3 | as 2, every PMOS on ib at L = 16 with W doubled, XMR and XMD at 5/8 | 51.5 to 74.4 dB |

Attempt 3 is kept. With the sink width trimmed to 30.6 um for R_ind, the CMFB capacitors at 3.2 pF and the core extracted, the sign-off run gives the figure that the datasheet quotes.

## Sensitivity

Each device was shifted by its own one-sigma threshold, one at a time, with no other mismatch, and b/a was solved from both drives as the cbuf_cmrr figure solves it. Sigma is A / sqrt(W L) with the kit's A of 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt. The run used the kept design on the schematic at tt.

| Device | Sigma | b/a per sigma |
|---|---|---|
| XMP1, XMP2 | 0.239 mV | 0.00047 each |
| XMF1, XMF2 | 0.188 mV | 0.00029, 0.00028 |
| XMQ1, XMQ2 | 0.351 mV | 0.00028 each |
| XMO1, XMO2 | 0.188 mV | 0.00028, 0.00027 |
| XMR1, XMR2 | 1.722 mV | 0.00014 each |
| XMPC1, XMPC2 | 1.111 mV | 0.00009 each |
| every other device | | 0.00002 or less |
| RSS | | 0.00099 |

The RSS of b/a is 0.0010, against the budget of 0.003 that the tsushuntmod architecture sets in section 3. On the first cut the same run gave 0.0073, led by XMR at 0.0039 each and MF and MO at 0.0024 each.

The sensitivity run predates the degenerated sense pairs of the buffer's output common-mode loop (the note on the integrator leak at the swing ends), and their devices (XMT1 to XMT4, XMS1 to XMS4, XRD1, XRD2, XMU) were not in it. Those pairs feed only node cmfb, which drives XMR1 and XMR2 together. After the change, `signoff sim signoff/tsushuntmod.toml cbuf_cmrr --corner tt --samples 30` read 50.9 to 86.0 dB on the schematic, where it read 51.0 to 84.4 dB before.
