# fbdac layout: via and tap geometry in the first DRC runs

Three small geometry faults of the drawing helpers showed up in the first DRC runs. The via2 pads under the MIM bottom plate were 0.36 um of metal2 around a 0.2 um cut, 0.08 um on every side, where one direction needs 0.085 um (via2.4a in Magic, via2.5 in KLayout). A vertical tap strip drawn over the end of a horizontal one merged their licon and mcon cuts into non-rectangular shapes (licon.1, ct.1). Once the strips only abutted, their local-interconnect covers, each inset by 0.04 um, left a 0.08 um gap (li.3).

The via2 pads are now 0.4 um, side taps start where the bottom strip ends, and a tap's local interconnect covers the whole strip, so abutting strips join. Both decks then passed.
