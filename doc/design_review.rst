.. ---------------------------------------------------------------------------
.. design_review.rst   review findings against the plan and their cover
.. ---------------------------------------------------------------------------

=====================================
tsushuntmod design review
=====================================

1. Findings
===========

The plan was reviewed before design by reviewers who saw only the requirements
and the plan, and the revised plan was reviewed once more. Each finding below
gives the failing case, its severity, the fix taken into the design and the
bench or row that covers it. Where the covering part is not built yet, the
entry says where it will come, and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - MN carried V_X / R_in as bias, so the shunt's common mode moved MN's
       current by 11 % and R_ind swung from 76 to 820 Ohm (HD2 -41 dB).
     - serious
     - Input common-mode loop holds MN's current, the -1/gm_p device is
       biased from a scaled copy of MN's current, gm ratio 0.85 at 15 uA.
     - cbuf_rin (rind_ohm, and the project rows rind_cm_neg and rind_cm_pos
       at -50 and +50 mV of shunt common mode), modulator with inn grounded.
       The SNDR run is not built yet.
   * - 2
     - I1 at the buffer inputs made the buffer carry the error current, and
       R_ind's cubic term gave HD3 of -77.5 dB.
     - serious
     - I1 enters the C1 nodes (fbdac o1p/o1n), so the buffer carries only the
       slow signal current.
     - Top-level netlist (fbdac feeds v1p/v1n). The model's R_ind(i) fit and
       the sndr row are not built yet.
   * - 3
     - The trim residual budget did not close (0.405 to 0.43 mV), and
       offset-binary steering reaches only +-15.75 mV.
     - serious
     - Sign search, then the nearer of the final code and its upper
       neighbour, DNL 0.15 LSB or less.
     - calibrate row (model, not built yet) and a project row with the trim
       DAC's mismatch samples (not built yet).
   * - 4
     - v1 peaked at 0.37 V (0.43 V at ff_hot), past gm2's linear range.
     - margin
     - C1 = 40 pF, gm2 = 13.3 uS, k2/k1 = 3, stated v1 and v2 ranges.
     - modulator bench prints v1_peak_v and v2_peak_v at every corner
       (project rows v1_range and v2_range).
   * - 5
     - Quantisation noise was counted at 95 dB, where a loop model gives 91
       to 94 dB (88.8 dB at ff_hot).
     - margin
     - Budget carries 90 dB (88 dB at ff_hot).
     - sndr row (model, not built yet).
   * - 6
     - Calibration trims through Sgp and Sgn, use runs through Sp and Sn,
       so switch mismatch stays untrimmed (0.21 mV at 3 sigma with 200 Ohm).
     - serious
     - All four switches 15 Ohm or less.
     - offset bench in both switch states over the mismatch samples
       (vos_mv, vos_cal_mv, project row offset_switch at 20 uV), and the
       project row switch_ron (15 Ohm or less at every corner).
   * - 7
     - The gain budget left out the 256-cycle window (+-2 %) and integrator
       1's leak (0.8 %), and a fixed 10 uA bias gives 0.569 at ff_hot.
     - margin
     - Both terms budgeted, I1 centred on the typical density, IBIAS tracks
       res_high_po in every bench.
     - density_diff at every corner. The recorded fixed-bias run for the
       datasheet is not made yet.
   * - 8
     - At ss, -40 C, 1.62 V a PMOS diode above MN needs gm/I near 25 (80 dB
       of SNR alone) or 2.16 V of stack.
     - serious
     - No PMOS diode in a branch from the input nodes to vdd; cascoded PMOS
       sources with fixed gate bias, folding into NMOS diodes.
     - cbuf benches at ss_cold. The .noise estimate is not built yet.
   * - 9
     - DC inputs of 80 to 96 mV at ff_hot drive the second integrator far
       outside the supply.
     - margin
     - Stated stable input range +-60 mV, recovery bench after overload.
     - Overload recovery bench and its project row (not built yet).
   * - 10
     - An input-node sink had neither headroom nor low noise.
     - serious
     - Input nodes sit at I_MN R_in (about 0.3 V), no current source at the
       summing nodes, switches 15 Ohm.
     - cbuf operating point in cbuf_rin, offset bench in both switch states,
       switch_ron row. The .noise estimate is not built yet.
   * - 11
     - A current-injecting common-mode loop holds R_inc near 180 Ohm, below
       R_ind, and had no stability bench.
     - serious
     - The loop moves the common mode of MN's gates instead.
     - cbuf_rin (rinc_ohm, project row rinc at 10 kOhm), cbuf_icm (pm_deg).
   * - 12
     - The final comparison could not reach code 0 or code 64.
     - serious
     - Count whichever of c and c + 1 has no count yet, keep 63 at the top.
     - calibrate row over the span including +-15.3 and +-15.9 mV (model,
       not built yet).
   * - 13
     - v1 and v2 exceed their ranges at ff_hot with MIM and poly both low.
     - minor
     - gm2 linear over 0.35 V, C2 = 30 pF, stable range +-60 mV.
     - v1_peak_v and v2_peak_v of the modulator bench at every corner, and
       the overload bench (not built yet).
   * - 14
     - The trim residual left out the switch term (0.41 mV).
     - serious
     - Triangular weighting of the 4096 counted bits.
     - calibrate row (model, not built yet).

2. Second review of the specification's checks
===============================================

A second reading of the plan and the specification, with nothing simulated,
found two cases in how rows are judged. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The rind and density_diff rows must be judged on the extracted drawn
       blocks, but the plan's one models configuration passed no extracted
       netlist to the modulator and cbuf_rin decks. A 5 % shift of MN's
       current from layout moves R_ind by about 35 % unseen.
     - serious
     - Once cbuf and fbdac are drawn, the models configuration gives both
       cells their layout key, so every deck that instantiates them
       (modulator, cbuf_rin and the rest) simulates the netlists extracted
       in the same run, and a missing layout fails the run. Until then the
       schematic result of each such row is held open in the pending list.
     - rind and density_diff rows (schematic items pending until the cbuf
       and fbdac layouts exist).
   * - 16
     - model_agreement and offset_trimmed have only a maximum, so a signed
       error of -0.05 or a residual of -0.8 mV would pass, and a worst taken
       over signed values hides a large negative one.
     - serious
     - density_error is the absolute difference of the two densities, and
       residual_mv is the largest absolute residual over the trim span. Both
       measurements get tests with errors of each sign and in both orders.
     - agree and calibrate benches (model, not built yet).

3. Runs on the first cut
========================

The findings that the built parts can already show were run in the
sign-off run that `.ci/run` made in a clean clone, on the schematic (no
layout is drawn yet). The table below gives the figures at the five corners,
or over the 30 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20 20 20

   * - Finding
     - Figure
     - Limit
     - Result
     - Status
   * - 1
     - R_ind (cbuf_rin) at shunt common mode -50, 0 and +50 mV
     - 20 to 1000 Ohm
     - 163 to 354, 178 to 375 and 193 to 399 Ohm
     - met; R_ind moves by about 12 % across the shunt's range, against the
       plan's 76 to 820 Ohm before the fix
   * - 11
     - R_inc (cbuf_rin), phase margin of the input common-mode loop
       (cbuf_icm)
     - 10 kOhm or more, 45 deg or more
     - 586 to 721 kOhm, 94.6 to 96.0 deg
     - met
   * - 6, 10
     - offset in the normal and the calibration switch state (offset
       bench), their difference, and the switches' on-resistance
     - within +-16 mV, difference within +-20 uV, 15 Ohm or less
     - -10.7 to +6.2 mV in both states, difference -1.4 to +2.4 uV,
       switch_ron 7.6 to 12.5 Ohm
     - met
   * - 4, 13
     - v1 and v2 peaks of the modulator bench at +-50 mV
     - 0.3 V and 0.6 V differential
     - 0.200 to 0.311 V and 0.222 to 0.561 V
     - v1 missed at ff_hot only, where the MIM capacitor and the poly
       resistor are both low (pending); v2 met
   * - 7
     - density_diff with IBIAS tracking res_high_po
     - 0.44 to 0.56
     - 0.480 to 0.484
     - met on the schematic; the fixed-bias run is not made yet
   * - 8
     - every cbuf row at ss_cold (ss, 1.62 V, -40 C)
     - as the rows
     - all met (R_ind 292 Ohm, settling 104 ns, CMFB 65.4 deg)
     - met; no PMOS diode sits in a branch from the input nodes to vdd
