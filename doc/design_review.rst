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
bench or row that covers it.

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
       at -50 and +50 mV of shunt common mode), modulator with inn grounded,
       and the sndr bench, whose model takes R_ind's conversion from the
       cbuf_lin sweep with inn grounded.
   * - 2
     - I1 at the buffer inputs made the buffer carry the error current, and
       R_ind's cubic term gave HD3 of -77.5 dB.
     - serious
     - I1 enters the C1 nodes (fbdac o1p/o1n), so the buffer carries only the
       slow signal current.
     - Top-level netlist (fbdac feeds v1p/v1n). The model's input conversion
       is the cbuf_lin sweep at every corner, and the sndr row prints HD3.
   * - 3
     - The trim residual budget did not close (0.405 to 0.43 mV), and
       offset-binary steering reaches only +-15.75 mV.
     - serious
     - Sign search, then the nearer of the final code and its upper
       neighbour, DNL 0.15 LSB or less.
     - calibrate bench (row offset_trimmed, model, trim DAC from its own run
       at each corner) and the project row offset_trimmed_mismatch over 30
       mismatch samples.
   * - 4
     - v1 peaked at 0.37 V (0.43 V at ff_hot), past gm2's linear range.
     - margin
     - C1 = 40 pF, gm2 = 13.3 uS, k2/k1 = 3, stated v1 and v2 ranges.
     - modulator bench prints v1_peak_v and v2_peak_v at every corner
       (project rows v1_range and v2_range). Its transient runs at a 20 ns
       step and reltol of 1e-4, because at the default step the comparator
       took the wrong sign and threw both integrators past their ranges.
   * - 5
     - Quantisation noise was counted at 95 dB, where a loop model gives 91
       to 94 dB (88.8 dB at ff_hot).
     - margin
     - Budget carries 90 dB (88 dB at ff_hot).
     - sndr bench, which prints the SNDR of the same record without noise
       (snr_quiet_db, 91.6 to 93.9 dB over the corners).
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
     - Both terms budgeted, I1 centred on the full-scale input current
       (2.42 uA with the drawn 20.29 kOhm resistors, ib_dac unit at
       L = 4.15), IBIAS tracks res_high_po in every bench.
     - density_diff at every corner, the leak bench (project rows leak1 and
       leak2, leak1 pending at fs_hot), and a recorded modulator
       run with a fixed 10 uA bias at ss_cold and ff_hot (make records).
   * - 8
     - At ss, -40 C, 1.62 V a PMOS diode above MN needs gm/I near 25 (80 dB
       of SNR alone) or 2.16 V of stack.
     - serious
     - No PMOS diode in a branch from the input nodes to vdd; cascoded PMOS
       sources with fixed gate bias, folding into NMOS diodes.
     - cbuf benches at ss_cold, and the .noise estimate of the sndr bench at
       every corner (finding 26).
   * - 9
     - DC inputs of 80 to 96 mV at ff_hot drive the second integrator far
       outside the supply.
     - margin
     - Stated stable input range +-60 mV, recovery bench after overload.
     - overload bench, +120 mV for 24 cycles, and the project row recover
       (32 cycles or less) at every corner.
   * - 10
     - An input-node sink had neither headroom nor low noise.
     - serious
     - Input nodes sit at I_MN R_in (about 0.3 V), no current source at the
       summing nodes, switches 15 Ohm.
     - cbuf operating point in cbuf_rin, offset bench in both switch states,
       switch_ron row, and the .noise estimate of the sndr bench.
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
     - calibrate row over the span including +-15.3 and +-15.9 mV (model),
       and the Icarus testbench of calctl over the same offsets at both ends
       of the gain window.
   * - 13
     - v1 and v2 exceed their ranges at ff_hot with MIM and poly both low.
     - minor
     - gm2 linear over 0.35 V, C2 = 30 pF, stable range +-60 mV.
     - v1_peak_v and v2_peak_v of the modulator bench at every corner, and
       the overload bench (row recover).
   * - 14
     - The trim residual left out the switch term (0.41 mV).
     - serious
     - Triangular weighting of the 4096 counted bits.
     - calibrate row (model, the same weighting as calctl).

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
   * - C1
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
     - rind and density_diff rows. Both blocks are drawn, and every deck of
       the models configuration simulates the buffer core and the DAC
       extracted from the GDS that the same run builds.
   * - C2
     - model_agreement and offset_trimmed have only a maximum, so a signed
       error of -0.05 or a residual of -0.8 mV would pass, and a worst taken
       over signed values hides a large negative one.
     - serious
     - density_error is the absolute difference of the two densities, and
       residual_mv is the largest absolute residual over the trim span. Both
       measurements get tests with errors of each sign and in both orders.
     - agree and calibrate benches (model), and their tests with errors of
       each sign in both orders (tests/test_model.py, tests/test_extract.py).

3. Review of the first cut on transistors
==========================================

The first cut was reviewed by reading its cells, benches and pending list and
by running its benches with small changes in a copy. Numbers 15 to 22 follow
the review of the first cut and of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - cbuf_cmrr divided the output by the common-mode pin current alone, so
       the kit resistors' mismatch counted as conversion (9.4 to 48.8 dB,
       where the current-driven figure is 37.8 to 67.1 dB).
     - serious
     - The deck writes both drives, and scripts/measure.py solves them for
       the gains on the differential and common-mode parts of the pin
       currents, split as in Safari and Azhari (Section IV).
     - cmrr row over 30 samples, and known-answer tests with unequal pin
       currents in the common-mode drive.
   * - 16
     - R_ind followed the input common mode, giving HD2 of -68 to -74 dBc at
       50 mV with inn grounded. The rows at -50 and +50 mV of common mode
       could not see it.
     - serious
     - The buffer's reference current tracks the input common mode and the
       node-common sink is cascoded (the fourth rule, held through the
       third). R_ind moves by about 2 Ohm over +-50 mV at tt.
     - cbuf_lin rows hd2 and hd3 at every corner. hd2 is met at tt and
       ff_hot and missed at ss_cold, sf_cold and fs_hot (pending, three
       attempts in the note on HD2).
   * - 17
     - Linearity and CMRR pulled the sink in opposite directions, and the
       trim devices XMR led the CMRR sensitivity.
     - serious
     - Tracking keeps MF a fixed share of MN and MQ a fixed share of MO,
       so the trim devices take back only a few per cent of the
       common-mode current. XMR at 5/8, every PMOS on ib at L = 16.
     - cmrr row, hd2 row, and the sensitivity table in the note on the
       buffer's CMRR (RSS of b/a 0.0010).
   * - 18
     - R_ind, R_inc, CMRR, settling, start-up and phase margin were computed
       inside the decks, untested.
     - margin
     - Every deck writes what it measured, and scripts/measure.py computes
       every figure, with known-answer tests.
     - tests/test_project.py.
   * - 19
     - The first sensitivity table was made on the old figure and ranked
       devices per millivolt.
     - serious
     - The table is made on b/a of the corrected figure, each device
       shifted by its own sigma.
     - the note on the buffer's CMRR.
   * - 20
     - The fourth rule first cut the wrong factor. A stiffer sink alone
       needs an R_inc of several MOhm, close to the ideal sink whose CMRR
       is 28.4 dB.
     - serious
     - Tracking cuts the second factor, the move of R_ind for each per cent
       of MN's current, with R_inc near 0.8 MOhm.
     - cbuf_rin (rinc_ohm), cbuf_lin, cmrr row.
   * - 21
     - -85 dBc of HD2 and HD3 left 0.3 dB of SNDR.
     - margin
     - The cbuf_lin rows are -90 dBc.
     - hd2 and hd3 rows.
   * - 22
     - The current-driven CMRR leaves out the buffer's input asymmetry.
     - minor
     - cbuf_cmrr also prints asym_s, and the datasheet gives the rejection
       of a shunt common-mode voltage with the kit resistors included.
     - cbuf_cmrr (asym_s, shunt_cmr_db).

4. Review of the buffer change
==============================

The tracking of the reference current changed the buffer's architecture, so
the change was given, with the requirements, the plan and the findings above,
to a reviewer who had no part in it before it was kept. Each case below was
shown by a run in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - XMR and XMD grew to 5/8, four times the gate area on node cmfb, and
       the CMFB loop broken at the leaf port read 29.2 to 42.4 deg.
     - serious
     - The compensation capacitors on the outputs grew from 1 to 3.2 pF.
     - cbuf_cmfb at every corner (56.8 to 66.9 deg on the schematic).
   * - 24
     - HD2 still missed at fs_hot (-76.0 dBc) and ss_cold (-85.3 dBc). The
       same fs process at 85 C reads -90.1 dBc at 1.98 V, so the fs_hot
       miss is a headroom effect at 1.62 V, not the common-mode current.
     - serious
     - None found in three attempts; the hd2 row stays pending with its
       figures.
     - hd2 row, the note on HD2.
   * - 25
     - The two loop benches rebuilt devices of the old cell around their
       probes, and the tracking loop had no bench.
     - margin
     - The loop benches join the two leaves themselves and break each loop
       at a leaf port. cbuf_track gives the tracking loop's gain, which
       never reaches 0 dB (about -33 dB).
     - cbuf_cmfb, cbuf_icm, cbuf_track (row track_gain, -10 dB or less),
       and a test that the benches join every other port as cells/cbuf.spice
       does.

The reviewer also checked, and found sound, the CMRR over 30 samples at
ss_cold and ff_hot, start-up from a supply ramp (about 5 us, no zero-current
state since the bias block always sinks 10 uA from ib), the headroom of the
cascoded sink at ss_cold and at the crossings, and the bias shift from the DC
current of XRS (-4.8 to +2.3 %). The noise that XRS and the follower add
modulates only common-mode currents and was estimated, not simulated.

5. Findings met while building the model and the calibration logic
===================================================================

The cases below were met while the model, its parameter runs and the
calibration controller were built and run, not in a separate review. Each
was checked against the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The noise budget counted the buffer's drain and output sources at
       gm/I of 5 /V but not the folded diodes MF and output mirrors MO,
       which carry the signal at gm/I near 20 /V (about 3.5 pA/rtHz at C1),
       nor the flicker noise of the reference of I1. The .noise estimate
       reads 317 to 332 nV/rtHz over the band against 52, and the SNDR 65.6
       to 66.2 dB against 78.
     - serious
     - None in this revision. Three attempts on the schematics reached
       70.1 dB at tt (the note on modulator noise). The buffer's white floor
       alone limits the SNR to 75 dB, so 78 dB needs a change of the
       buffer's architecture, left to a reviewed revision of the plan.
     - sndr row at every corner (pending, with its best figure), and the
       note on modulator noise.
   * - 37
     - With the bit held, .noise counts the noise of the bias block and the
       DAC's NMOS reference, which sets the size of I1, as input noise at
       full scale. In the loop the bit stream multiplies it.
     - margin
     - The noise run is split device by device. The reference path's share
       scales I1 in the model with its own spectrum, so its white part folds
       back whole and its 1/f part reaches the band with the signal.
     - tests of the split with known shares, and of the white and 1/f parts
       of a DAC noise against the signal amplitude.
   * - 38
     - bit, the controller's input, is a keyword of SystemVerilog.
     - minor
     - The port is the escaped name \\bit, which netlists and the flow see
       as bit.
     - Icarus testbenches, Yosys with read_slang, the OpenROAD flow.
   * - 39
     - The flow times its slow and fast corners with one RC extraction, so
       the fast corner's hold slack (0.19 ns after a 0.10 ns repair margin)
       is not checked against the kit's minimum RC.
     - minor
     - Hold is repaired with a 0.10 ns margin. Not measured further.
     - logic_hold_slack row, worst of both corners with a 5 % derate.

6. Review of the chopped plan and the cascode core
==================================================

The first cut missed the sndr row on noise, so the plan was changed to chop
the buffer and then to replace its fold by a cascode core. Two reviews of the
change, by reviewers who had the requirements, the plan, the earlier findings
and the first cut's netlists, gave the findings below (numbered as in the
design review of the plan). The cascode core of this revision is the fix for
most of them. The figures are from the runs named in the last column, on the
schematic unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The fold (MF diode, MO mirror) puts four pairs of current sources in
       the signal path, weighted to the input through R_in + R_s + 1/gm_n,
       and cannot reach the core's 50 nV/rtHz at any V_eff.
     - serious
     - Cascode core: MN's current reaches C1 through the crossed cascode MC
       and the second cascode MD, and only the PMOS sources MP and the CMFB
       trims MR feed noise to C1.
     - noise bench, row noise_core (24.8 to 32.7 nV/rtHz over the corners,
       chopped estimate), and the table of noise by device in the note on
       the cascode core.
   * - 28
     - The fold's output branch left 0.22 V for the margins of four devices
       at fs_hot, and the V_eff that noise needs did not fit.
     - serious
     - Cascode core with a headroom table device by device at ss_cold,
       sf_cold and fs_hot, shunt at -60 and +60 mV, each C1 node at both
       ends of its range.
     - make headroom (scripts/headroom.py). Every device keeps 50 mV at
       ss_cold and sf_cold. At fs_hot XMD1 keeps 46 mV and the DAC's PMOS
       cascode 48 mV in one case each (note on the cascode core).
   * - 29
     - The DAC's fixed PMOS sources feed the C1 nodes whatever the bit, so
       their noise is additive and was booked in the bit-multiplied line.
     - serious
     - Own budget line, additive. Chopping the two source groups is part of
       the chopper's work and not built yet.
     - noise bench, row noise_dacp (59.9 to 75.4 nV/rtHz, pending with the
       next piece of work).
   * - 30
     - The input chopper's on-resistance moves with the shunt's common
       mode and adds to R_ind's slope.
     - margin
     - Input chopper at W=100 L=0.15 (about 9 Ohm at ss_cold, the W=200
       version slowed the step), and cbuf_lin sweeps with Sp, Sn and the
       chopper in place in both phases.
     - cbuf_lin, rows hd2 and hd3 (-94.7 to -123 dBc and -99.6 to -120.8
       dBc over the corners).
   * - 31
     - Degeneration alone cannot hold the white noise of I1's reference.
     - margin
     - Filtered reference lines, not built in this revision.
     - noise bench, row noise_i1 (168 to 191 nV/rtHz, pending with the
       next piece of work).
   * - 32
     - A C1 node couples through MC's drain into the crossed gate and
       becomes a negative resistance of a few MOhm.
     - serious
     - Second cascode MD at W=150 L=3 between MC and C1, and the leak bench
       reports the resistance with its sign at both ends of v1's range and
       at zero.
     - leak bench, row leak1: 60 to 196 MOhm at four corners, -320 MOhm at
       ff_hot (pending, note on the crossed cascode's leak).
   * - 33
     - With bodies at vss, R_ind keeps a term that follows the common mode
       (HD2 near -84 dBc).
     - serious
     - MN and MC each in an isolated p-well with the body on its own
       source, drawn in four deep n-well holes.
     - cbuf_rin rows rind_cm_neg and rind_cm_pos (R_ind moves by 3 to 6
       Ohm over +-50 mV), cbuf_lin row hd2, LVS of signoff/cbuf_core.toml.
   * - 34
     - A native MN cannot hold its Vdsat, and neither form left 0.3 V for
       each C1 node at 1.62 V.
     - serious
     - No native device. MN at W/L 3200 in weak inversion, the second
       cascode gate taken from a follower of vc, the C1 common mode set a
       fixed drop above a replica of MN, and the DAC's cascode drop moved.
     - make headroom (the fs_hot shortfall is under finding 28).
   * - 35
     - An output chopper at a node without swing leaves MC unchopped.
     - serious
     - Output chopper at the C1 nodes (transmission gates between op, on and
       outp, outn), common-mode capacitors on the C1 side.
     - cells/cbuf_bias.spice. The chopper runs in the next piece of work,
       so its effect is the chopped estimate of the noise bench only.
   * - 36
     - An overload or a start-up with a C1 node below its cascodes' limit
       latches the crossed pair.
     - serious
     - A clamp on each buffer output node (XMA, XMK) trips at a replica of
       the cascodes' limit and is off within v1's range.
     - overload and cbuf_startup benches from unequal C1 voltages, and once
       on a mismatch sample (rows recover and buffer_startup).

7. Runs
=======

The table below gives the figures that cover the findings, from the `.ci/run`
in a clean clone on revision 344ccd5. The buffer core and the feedback DAC are
simulated extracted; the other blocks are simulated from their netlists with
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20 20 20

   * - Finding
     - Figure
     - Limit
     - Result
     - Status
   * - 1, 33
     - R_ind (cbuf_rin) at shunt common mode -50, 0 and +50 mV
     - 20 to 1000 Ohm
     - 214 to 383, 212 to 381 and 208 to 377 Ohm
     - met; R_ind moves by 3 to 6 Ohm across the shunt's range
   * - 4, 13
     - v1 and v2 peaks of the modulator bench at +-50 mV
     - 0.3 V and 0.6 V differential
     - 0.193 to 0.274 V and 0.174 to 0.355 V
     - met
   * - 6, 10
     - offset, its difference between switch states, switch on-resistance
     - within +-16 mV, within +-20 uV, 15 Ohm or less
     - -2.8 to +2.2 mV, -0.81 to +1.22 uV, 7.6 to 12.5 Ohm
     - met
   * - 7
     - density_diff with IBIAS tracking res_high_po
     - 0.44 to 0.56
     - 0.496 to 0.504
     - met
   * - 9, 13, 36
     - cycles to recover after +120 mV from the C1 nodes at opposite rails (overload bench), and on two mismatch samples
     - 32 or less
     - 1 to 28, and 10 and 11
     - met
   * - 11
     - R_inc, phase margin of the input common-mode loop
     - 10 kOhm or more, 45 deg or more
     - 2.51 to 3.47 MOhm, 76.9 to 79.3 deg
     - met
   * - 15, 17, 19
     - cmrr_db over 30 samples
     - 45 dB or more
     - 55.2 to 84.6 dB
     - met
   * - 16, 20, 21, 24, 30
     - HD2 and HD3 of cbuf_lin at 50 mV, both chopper phases
     - -90 dBc or less
     - HD2 -133.0 to -98.4 dBc, HD3 -121.9 to -99.8 dBc
     - met
   * - 23
     - phase margin of the output CMFB loop
     - 45 deg or more
     - 53.6 to 65.5 deg
     - met
   * - 7, 32
     - differential resistance of the C1 and C2 nodes with its sign (leak bench)
     - 10 MOhm and 5.3 MOhm or more
     - -302 to +190 MOhm and 5.48 to 66.9 MOhm
     - leak1 negative at ff_hot (pending); leak2 met
   * - 36
     - start-up from the C1 nodes at opposite rails, and on two mismatch samples
     - 20 us or less
     - 11.5 to 16.8 us, and 16.6 and 16.8 us
     - met
   * - 27
     - noise_core_nv, chopped estimate
     - 50 nV/rtHz or less
     - 24.9 to 32.9 nV/rtHz
     - met
   * - 29, 31
     - noise_dacp_nv and noise_i1_nv
     - 15 and 25 nV/rtHz or less
     - 60.0 to 75.3 and 168 to 191 nV/rtHz
     - missed (pending, next piece of work)
   * - 3, 12, 14, C2
     - residual_mv of the calibrate bench over the span, at the corners and over 30 mismatch samples at tt
     - 0.4 mV or less
     - 0.259 to 0.266 mV, and 0.235 to 0.293 mV
     - met
   * - 3, 12
     - failures of the calctl testbench over the same offsets at gains 0.88 and 1.12, unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - met
   * - 2, 5, 21, 26
     - sndr_db of the model at -6 dBFS, and the same record without noise, distortion included
     - 78 dB or more
     - 69.7 to 70.5 dB, and 90.8 to 92.3 dB
     - sndr missed at every corner (pending)
   * - C2
     - density_error of the agree bench
     - 0.02 or less
     - 0 to 0.0078
     - met
   * - 39
     - setup and hold slack of the routed calctl, worst of slow and fast
     - 0 ns or more
     - 471.8 ns and 0.186 ns
     - met
