# fbdac layout: switch cluster NMOS beyond the latch-up distance of a tap

The steering switches, NMOS cascodes and XMNC were first tied to the substrate only by a p-tap strip under the gate bus. The 8 um tall cascodes sit above two bus channels, so their diffusion lay up to 20 um from that strip, and Magic flagged them (LU.2, N diffusion within 15 um of a P tap).

A single tap strip up the right side still left the leftmost cascode 15 um away. p-tap strips now run up both sides of the cluster from the bottom strip to the top of the cascodes, which puts every NMOS there within 8 um of a tap. Magic's full rules then passed.
