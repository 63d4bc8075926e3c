# fbdac layout: PMOS gate contacts too close to the P+ diffusion

The first drawing placed every gate contact 0.19 um from the diffusion, the NMOS figure. Magic's full rules flagged 240 contacts on the PMOS units and cascodes (licon.9 with psdm.5a, 0.235 um from P+ diffusion), because a poly contact must keep 0.11 um from the P+ select, which reaches 0.125 um past the diffusion. The KLayout deck passed the same layout.

The transistor helper in layout/kit.py now places the contact by device type, 0.19 um on NMOS and 0.235 um on PMOS, and extends the poly head to match. Both DRC decks then passed (signoff run on the fbdac configuration, drc and lvs only).
