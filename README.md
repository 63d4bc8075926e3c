# tsushuntmod

tsushuntmod is a second-order, 1-bit continuous-time delta-sigma modulator on
SKY130 for the coulomb counter of a battery power-management chip. It
digitises the voltage of a low-side shunt, whose common mode sits at ground,
over a 1.95 kHz band at a 1 MHz clock. Its first integrator is a fully
differential current buffer with a low differential and a high common-mode
input impedance, after the buffer of Safari and Azhari, "A New Low Voltage
Low Power Fully Differential Current Buffer and Its Application as a Voltage
Amplifier" (Section II). The modulator runs from 1.62 to 1.98 V over -40 to
85 C.

## 1. Block diagram

The shunt voltage is turned into a current by two 20 kOhm res_high_po
resistors that end at the low-impedance inputs of the current buffer (cbuf).
The buffer conveys that current onto a floating 40 pF MIM capacitor C1, the
first integrator, where the first feedback current I1 is summed. A gm-C stage
(gmint) with a floating 30 pF capacitor C2 is the second integrator, a
StrongARM comparator (comp) decides at the rising clock edge, and a
standard-cell flip-flop retimes the bit on the falling edge. The feedback DAC
(fbdac) has one output pair into each integrator. A 6-bit trim DAC (trimdac)
steers into the buffer inputs, and a bias block (bias) mirrors the reference
current into every block. A calibration controller (calctl, synthesisable
SystemVerilog) searches the trim code at power-up.

```
 inp --Sp--[R 20k]--+ in_p               +--- C1 40p ---+              +--- C2 30p ---+
                    |                    |              |              |              |
 inn --Sn--[R 20k]--+ in_n --> cbuf ---> v1p/v1n -----> gmint -------> v2p/v2n --> comp --> flip-flop --> bit
     Sgp, Sgn to vss (cal)               ^                             ^          (clk rise)  (clk fall)   |
                    ^                    |                             |                                   |
   trimdac(trim) ---+               fbdac I1                       fbdac I2 <------------ d, db -----------+
```

The buffer is two leaf cells under cells/cbuf.spice. Its core
(cells/cbuf_core.spice, drawn) holds the matched devices: the common-gate
pair MN, the crossed cascodes MC, the second cascodes MD, the series
resistors R_s, and the PMOS sources MP with the CMFB trims MR on one
reference diode. MN's current flows from the PMOS sources through MD and MC
into MN and out of the pin through R_s and the input resistor to the shunt.
MN1's gate is MC2's source and MN2's gate is MC1's source, so
R_ind = R_s + 1/gm_n - 1/gm_c per side. MN and MC carry one current and each
sits in an isolated p-well with its body on its own source, so the two 1/gm
terms nearly cancel and R_s sets most of R_ind. No diode or mirror carries
the signal. The bias leaf (cells/cbuf_bias.spice) holds the input and output
choppers, the replica stacks that set the second cascode gate and the C1
common mode, the output CMFB, which trims the PMOS sources, the input
common-mode loop, which moves MC's gates until the trims carry their nominal
share and so holds MN's current at 7.5 uA, and a clamp on each output node.
The choppers are in place and held in one phase, ch tied to vdd and chb to
vss at the top level. The chopper clock is not built yet.

The buffer departs from the circuit of Safari and Azhari (Section II) in
three ways. Its -1/gm term comes from crossed NMOS cascodes rather than from
PMOS devices, because the first cut's fold, which conveyed MN's current
through an NMOS diode and mirror, read 143 nV/rtHz of white noise at the
input in .noise, and a count of its four source pairs never fell below about
90 nV/rtHz at any V_eff, against the 50 nV/rtHz that the core is budgeted.
R_ind is set by a poly resistor R_s, not by a gm ratio, because a
difference of two gm terms moved by 7 % for each per cent of MN's current
and by 29.5 Ohm over the shunt's common mode in the first cut (HD2 -68 to
-74 dBc). Here R_ind moves by 3 to 6 Ohm over the same range. The buffer
is chopped, because the flicker noise of the first cut's core read
546 nV/rtHz at 100 Hz with 840 um2 devices. The cascode core reads 24.8 to
32.7 nV/rtHz over the corners as the chopped estimate of the noise bench
(note on the cascode core).

## 2. Pins

The top-level subcircuit tsushuntmod (cells/tsushuntmod.spice) has the pins
listed below.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | shunt sense lines; inn is the line at ground |
| ibias | input | 10 uA reference current into the pin (see section 9) |
| clk | input | 1 MHz clock |
| trim5 ... trim0 | input | offset trim code, offset binary, mid-scale 32 |
| cal | input | high during the start-up offset search: opens Sp and Sn, closes Sgp and Sgn |
| bit | output | retimed modulator bit, changes after the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V |

The calibration controller calctl (rtl/calctl.sv) is hardened on its own and
drives trim and cal. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | input | the modulator's 1 MHz clock, rising edge |
| rst_n | input | asynchronous reset, active low; the search starts when it rises |
| bit | input | the modulator's bit, written \bit in the RTL because bit is a keyword of SystemVerilog |
| trim[5:0] | output | trim code, held after the search |
| cal | output | high during the search |
| done | output | high once the code is final, about 25 to 29 ms after reset |

## 3. Results

Every figure in the table below comes from one `.ci/run` in a clean clone
with an empty HOME, which ran `signoff run` on signoff/tsushuntmod.toml,
signoff/cbuf_core.toml and signoff/fbdac.toml on revision 344ccd5. The model
rows fit the model at each corner from block runs of the same netlists, and
the logic rows come from Icarus and the routed block. The buffer core and the
feedback DAC are simulated extracted from the GDS that the same run built,
with their wiring capacitance. The other blocks (bias, cbuf_bias, gmint, comp,
trimdac, the input switches and the standard cells) are simulated from their
SPICE netlists with estimated wire loads, so signoff reports every modulator
row, model rows included, as met or missed on the schematic. Rows with a
corner range hold at the five corners tt, ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, low), sf_cold (sf,
1.62 V, -40 C) and fs_hot (fs, 1.62 V, 85 C). Mismatch rows use 30
fixed-seed samples at tt, and the latched-pair rows two.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| density_diff | 0.44 to 0.56 | 0.496 to 0.504 | five corners | extracted core and DAC | met |
| function_typ | 0.44 to 0.56 | 0.496 (0.754 and 0.258) | tt | extracted core and DAC | met |
| power | 400 uW or less | 257 uW | tt | extracted core and DAC | met |
| rind | 20 to 1000 Ohm | 212 to 381 Ohm | five corners | extracted core | met |
| rind_stretch | 250 Ohm or less | 212 to 381 Ohm | five corners | extracted core | missed at four corners (stretch) |
| cmrr | 45 dB or more | 55.2 to 84.6 dB | tt, 30 samples | extracted core | met |
| offset_untrimmed | -16 to +16 mV | -2.8 to +2.2 mV | tt, 30 samples | extracted core and DAC | met |
| offset_trimmed | 0.4 mV or less | 0.259 to 0.266 mV | five corners, 17 offsets | model, trim DAC from its own run | met |
| offset_trimmed_mismatch (project) | 0.4 mV or less | 0.235 to 0.293 mV | tt, 30 samples | model fitted to each sample | met |
| sndr | 78 dB or more | 69.7 to 70.5 dB | five corners | model, noise an estimate from .noise | missed by 8 dB, pending |
| sndr_stretch | 86 dB or more | 69.7 to 70.5 dB | five corners | model, noise an estimate | missed (stretch) |
| buffer_settle | 200 ns or less | 138 to 220 ns | five corners | extracted core | missed at fs_hot, pending |
| buffer_overshoot | 25 % or less | 0.11 to 0.61 % | five corners | extracted core | met |
| buffer_cmfb_pm | 45 deg or more | 53.6 to 65.5 deg | five corners | extracted core | met |
| buffer_icm_pm | 45 deg or more | 76.9 to 79.3 deg | five corners | extracted core | met |
| gmint_cmfb_pm | 45 deg or more | 55.4 to 67.9 deg | five corners | schematic gmint, extracted DAC | met |
| buffer_startup | 20 us or less | 11.5 to 16.8 us | five corners, C1 nodes at opposite rails | extracted core | met |
| buffer_startup_mismatch (project) | 20 us or less | 16.6 and 16.8 us | tt, 2 samples | extracted core | met |
| model_agreement | 0.02 or less | 0 to 0.0078 | five corners | model against extracted core and DAC | met |
| logic_bench | 0 failures | 0 | RTL | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | RTL | Icarus | met |
| logic_setup_slack | 0 ns or more | 471.8 ns | slow and fast Liberty, 5 % derate | routed calctl | met |
| logic_hold_slack | 0 ns or more | 0.186 ns | slow and fast Liberty, 5 % derate | routed calctl | met |
| logic_route | 0 violations | 0 | | routed calctl | met |
| rind_cm_neg (project) | 20 to 1000 Ohm | 214 to 383 Ohm | five corners | extracted core | met |
| rind_cm_pos (project) | 20 to 1000 Ohm | 208 to 377 Ohm | five corners | extracted core | met |
| rinc (project) | 10 kOhm or more | 2.51 to 3.47 MOhm | five corners | extracted core | met |
| hd2 (project) | -90 dBc or less | -133.0 to -98.4 dBc | five corners, both chopper phases | extracted core | met |
| hd3 (project) | -90 dBc or less | -121.9 to -99.8 dBc | five corners, both chopper phases | extracted core | met |
| v1_range (project) | 0.3 V or less | 0.193 to 0.274 V | five corners | extracted core and DAC | met |
| v2_range (project) | 0.6 V or less | 0.174 to 0.355 V | five corners | extracted core and DAC | met |
| leak1 (project) | 10 MOhm or more | -302 MOhm to 190 MOhm | five corners | extracted core and DAC | missed at ff_hot (negative), pending |
| leak2 (project) | 5.3 MOhm or more | 5.48 to 66.9 MOhm | five corners | extracted core and DAC | met |
| recover (project) | 32 cycles or less | 1 to 28 cycles | five corners, C1 nodes at opposite rails | extracted core and DAC | met |
| recover_mismatch (project) | 32 cycles or less | 10 and 11 cycles | tt, 2 samples | extracted core and DAC | met |
| switch_ron (project) | 15 Ohm or less | 7.6 to 12.5 Ohm | five corners | schematic | met |
| offset_switch (project) | -20 to +20 uV | -0.81 to +1.22 uV | tt, 30 samples | extracted core and DAC | met |
| noise_core (project) | 50 nV/rtHz or less | 24.9 to 32.9 nV/rtHz | five corners | extracted core, chopped estimate from .noise | met |
| noise_i1 (project) | 25 nV/rtHz or less | 168 to 191 nV/rtHz | five corners | estimate from .noise | missed, pending |
| noise_dacp (project) | 15 nV/rtHz or less | 60.0 to 75.3 nV/rtHz | five corners | extracted DAC, estimate from .noise | missed, pending |
| noise_rest (project) | 15 nV/rtHz or less | 6.6 to 7.4 nV/rtHz | five corners | estimate from .noise | met |
| core_gain (cbuf_core alone) | 0.985 to 1.015 | 0.999999 to 1.0 | five corners | extracted core | met |
| dac_ratio (fbdac alone) | 0.98 to 1.02 | 0.990 to 1.001 | five corners | extracted DAC | met |

cmrr_db solves a differential and a common-mode current drive together for
the gains on the differential and common-mode parts of the pin currents,
split as in Safari and Azhari (Section IV), so the mismatch of the kit's input
resistors is not counted as conversion. The same bench prints two figures
without a limit. The buffer's input asymmetry (asym_s, the difference of the
two pins' admittances to a common-mode pin voltage) reads 2.1 nS to 53 nS
over the samples. The rejection of a shunt common-mode voltage at 1 kHz,
referred to the input with the kit resistors included, reads 85.5 to 105.3 dB
(shunt_cmr_db), which is what a coulomb counter sees. A one-sigma run, one
device at a time, puts the RSS of b/a at 0.00110 against the 0.003 budget,
93 % of it from the CMFB trims XMR1 and XMR2 (the note on the CMRR
sensitivity, tt, schematic).

The cbuf_lin bench sweeps the shunt from -60 to +60 mV in 5 mV steps with
inn grounded, through Sp, Sn and the input chopper, once in each chopper
phase, with v1 held where the loop holds its mean (1.82 V a volt of shunt),
and takes HD2 and HD3 at 50 mV from a fifth-order fit of each sweep. The
worse phase is reported. Without mismatch the two phases give the same
sweep.

The leak bench holds each integrator's differential voltage at its range end
and at zero with servos that are open at the measured frequencies, injects a
differential current, and reads the resistance at 1 Hz with its sign. leak1
is negative at ff_hot (-302 MOhm): at the swing ends the crossed cascode
returns a move of a C1 node as a current of the opposite sign (design review
finding 32, the note on the crossed cascode's leak, four recorded attempts).

The modulator bench holds inn at ground, puts +50 mV and then -50 mV on inp,
holds the trim code at 32 and cal low, and counts the ones of cycles 32 to
287. Both integrators start at mid-supply, as they are after the start-up
offset search. The transients run at a 20 ns maximum step and reltol of 1e-4,
because at the default step the comparator took the wrong sign on inputs of
up to 0.48 V (the note on wrong decisions). The densities at each corner of
the same run are listed below.

| Corner | density_pos | density_neg | density_diff | power_uw | v1_peak_v | v2_peak_v |
|---|---|---|---|---|---|---|
| tt | 0.754 | 0.258 | 0.496 | 257 | 0.214 | 0.221 |
| ss_cold | 0.754 | 0.254 | 0.500 | 210 | 0.193 | 0.174 |
| ff_hot | 0.754 | 0.250 | 0.504 | 320 | 0.274 | 0.355 |
| sf_cold | 0.758 | 0.254 | 0.504 | 236 | 0.219 | 0.229 |
| fs_hot | 0.750 | 0.246 | 0.504 | 224 | 0.211 | 0.207 |

The whole `.ci/run` took 29.4 minutes of wall time on eight cores and printed
ci cpu = 216.2 minutes (bash's times after `make test`, every waited-for process
counted), against the 150 CPU-minutes that the landing limit on two cores
needs and the 30 minutes of wall time that the plan aims at. Both stand in
signoff/pending. One 288-cycle modulator transient took 542 s of one thread at
tt with the buffer core and the DAC extracted (a modulator_dc run under
/usr/bin/time, with other simulations beside it), against 715 s for the
first cut and the 4 minutes of the plan's budget. The cascode core's netlist
has more equations than the fold's (4,710 against 4,530), so each transient
step costs a little more. The trim DAC is now simulated at 19 codes instead
of 64 (the note on the trim steps' run time), and the agree transient is
solved by KLU at the same step and tolerances.

## 4. Model and noise

The loop model (model/loop.py) solves the state equations below over each
half clock period, v1 exactly and the i_gm term of v2 by a four-point
Gauss-Legendre rule, with v1 the differential voltage at gmint's
input, v2 at the comparator's, and every current the differential current
into a node pair.

```
C1 dv1/dt = i_in(vin) + i_trim(code) + i_dac1[b] (1 + e(t)) - v1/R1
C2 dv2/dt = i_gm(v1) + i_dac2[b] - v2/R2
b = 1 when v2 > V_os,comp at the rising edge, applied to the DAC at the falling edge
```

Every sndr, calibrate and agree run fits these terms at its own corner or
mismatch sample from block simulations of the same netlists that sign-off
simulates (model/extract.py), as listed below.

| Term | Block run |
|---|---|
| i_in(vin) | cbuf_lin: DC sweep of inp from -60 to +60 mV with inn grounded, outputs held |
| i_trim(code) | trim_steps: the trim DAC through the buffer at code 0, each bit alone, both codes of every carry and code 63, summed from the bits for every code and checked against the carries within 0.02 LSB (codes 31 to 33 directly for sndr and agree) |
| i_dac1, i_dac2 | model_dac: fbdac from the bias chain, both levels, nodes at mid-supply |
| i_gm(v1) | gmint_lin: DC sweep of v1 from -0.5 to +0.5 V, outputs held |
| V_os,comp | comp_offset: decisions on a -40 to +40 mV ramp at gmint's output common mode |
| R1, R2, C1, C2 | leak: admittance of each pair at 1 Hz, mid swing, both bits, every block attached |
| input noise, e(t) | noise: .noise of the whole front end with the bit held, split device by device |

ngspice's devices are silent in transient, so the noise is an estimate from
.noise. The bias block and the DAC's NMOS reference set the size of I1, and
in the loop the bit stream multiplies their noise. The model applies their
share to I1 as e(t) with its own spectrum, and every other device's share as
a white input noise at its density averaged over the band. Both are seeded.

The sndr bench drives 50 mV (-6 dBFS of the 100 mV full scale) at 99.18 Hz,
13 periods of a 131,072-cycle record, and takes the SNDR over 1.953 kHz (OSR
256) with a 4-term Blackman-Harris window. It also runs the same record
without noise, so the noise alone follows from the two. The figures of the
sign-off run are listed below (model, buffer core and DAC extracted, noise an
estimate).

| Corner | sndr_db | hd2_db | hd3_db | noise alone | noise density in band | without noise, with distortion |
|---|---|---|---|---|---|---|
| tt | 70.3 | -85.1 | -79.4 | 70.2 dB | 87.4 nV/rtHz | 92.1 dB |
| ss_cold | 69.7 | -85.0 | -81.2 | 69.3 dB | 91.5 nV/rtHz | 91.0 dB |
| ff_hot | 70.5 | -87.5 | -83.0 | 70.1 dB | 84.0 nV/rtHz | 92.3 dB |
| sf_cold | 69.7 | -85.7 | -81.2 | 69.5 dB | 88.9 nV/rtHz | 91.4 dB |
| fs_hot | 70.2 | -87.5 | -80.0 | 70.0 dB | 85.0 nV/rtHz | 90.8 dB |

HD2 and HD3 of a noisy record are the whole power in their bins, so where
they lie near the noise floor they read that floor. The noise density is the
share outside the reference of I1, averaged over the band. The last column
(sndr_quiet_db) is the SNDR of the same record without noise, harmonics
included.

The SNDR misses the 78 dB row by about 8 dB at every corner. The model still
applies the buffer's noise as the unchopped .noise density (the core alone
reads 44.4 to 52.2 nV/rtHz unchopped and 24.9 to 32.9 nV/rtHz as the
chopped estimate), because the chopper does not run yet, and the reference of I1
(168 to 191 nV/rtHz, noise_i1) is not filtered yet. Both are the next piece
of work. Without noise the record reads 90.8 to 92.3 dB with its distortion,
so the loop, the leaks and the distortion of the model are not the limit.

The agree bench runs the modulator deck at +50 mV (its -50 mV run left out)
and the model fitted at the same corner, and counts cycles 32 to 287 in both.
density_error is the absolute difference of the two densities.

| Corner | transistors | model | density_error |
|---|---|---|---|
| tt | 0.7539 | 0.7500 | 0.0039 |
| ss_cold | 0.7539 | 0.7500 | 0.0039 |
| ff_hot | 0.7539 | 0.7500 | 0.0039 |
| sf_cold | 0.7578 | 0.7500 | 0.0078 |
| fs_hot | 0.7500 | 0.7500 | 0 |

One count of 256 is 0.0039, so the model and the transistors differ by at
most two counts.

## 5. Calibration

After rst_n rises, calctl asserts cal, which shorts the input through Sgp and
Sgn. For each trim bit from the MSB down it sets the bit on top of those
kept, waits 64 cycles and counts the next 4096 bits with the triangular weight
w(n) = min(n + 1, 4096 - n). The bit is kept when the weighted count is at or
below half its range (2048 x 2049). The search ends at a code c whose
neighbour c + 1 reads high, and the counts of both are already held from the
search, except when every bit was rejected, when code 0 is counted once more.
The code whose count lies nearer the middle is kept, and code 63 is kept as it
is. cal then falls and done rises. calctl holds 106 flip-flops.

The calibrate bench runs the same search on the model, continuously through
all steps and with the input noise, for the offsets of
tests/cases/calibrate_offsets.txt (the whole span with both ends, zero,
+-15.3 and +-15.9 mV and code boundaries). Each offset is the whole untrimmed
offset, the circuit's own included, so a mismatch sample sweeps the same
span. residual_mv is the largest absolute offset left. The trim DAC's LSB and
DNL come from the trim_steps run of the same corner. The figures of the
sign-off run are listed below.

| Corner or run | residual_mv | trim LSB | worst DNL |
|---|---|---|---|
| tt | 0.264 | 0.529 mV | -0.003 LSB |
| ss_cold | 0.264 | 0.531 mV | -0.004 LSB |
| ff_hot | 0.262 | 0.525 mV | -0.002 LSB |
| sf_cold | 0.266 | 0.534 mV | -0.004 LSB |
| fs_hot | 0.259 | 0.520 mV | -0.003 LSB |
| tt, 30 mismatch samples | 0.235 to 0.293 | 0.510 to 0.554 mV | -0.130 to +0.115 LSB |

The residuals hold at the supply and temperature at which the search ran.
The residual of about 0.26 mV at the corners is half the LSB at an offset
that lies on a code boundary. The circuit's own offset in the mismatch
samples was -1.2 to +1.5 mV, and every sample still swept the whole span.

The Icarus testbench of calctl (benches/logic/calctl_tb.sv) runs the RTL
against a behavioural modulator whose density follows the offset and the
code, with the untrimmed gain at both ends of its window (0.88 and 1.12 of
nominal), for the same offsets: 34 cases, each ending on the nearest code or
on either of two codes equally near. A reset test drives every input unknown
until reset and checks every output at every clock edge after it. The stock
OpenROAD flow hardens calctl on sky130hd by one script (scripts/logic_flow.py,
flow/calctl/) with CORNERS = slow fast, the kit's ss 1.60 V -40 C and ff
1.95 V -40 C Liberty (the nearest that the kit has to the supply range), a 5 %
derate and the 1 MHz clock. The flow's figures are listed below.

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack | 471.8 ns | 477.9 ns | logic_setup_slack, worst 471.8 ns |
| hold slack | 0.825 ns | 0.186 ns | logic_hold_slack, worst 0.186 ns |
| routing violations | 0 | | logic_route |

The routed block holds 1,008 cells (106 flip-flops and 225 tap cells), 766
after synthesis (7,258 um2). The flow took 122 s on two cores in the sign-off
run, beside the other benches.

## 6. Main curves

Each curve below is written by scripts/plots.py from the files of the run
that it names.

The output spectrum at -6 dBFS at tt and at the corner of lowest SNDR is
shown below (model, noise an estimate from .noise). It was written from the
sndr bench's runs of the sign-off run of 344ccd5, the bench that `make model`
runs, and sndr.txt was written from the same runs by model/report.py.

![output spectrum](doc/spectrum.png)

SNDR against the input amplitude is shown below (model, `make model`, noise
an estimate). This curve and the next were made on the first cut of the
buffer and were not remade on the cascode core.

![SNDR against amplitude](doc/sndr_amplitude.png)

The ones density against a DC input at tt, from nine transistor transients
of `make sweep` (buffer core and DAC extracted) beside the model fitted at the
same corner, is shown below.

![ones density against DC input](doc/density_dc.png)

R_ind over the corners and the current CMRR over the 30 mismatch samples at
tt, from the sign-off run of the results table (344ccd5, extracted core), are
shown below.

![R_ind and CMRR](doc/rind_cmrr.png)

## 7. Corner crossings

The sign-off corners pair slow transistors with high passives and fast with
low, and run the skewed corners once each. `make crossings` runs each block's
shortest bench once, outside sign-off, at the other combinations that the
supply, temperature and passive ranges allow (signoff/records/crossings.toml):
ss_cold_rclow (ss, 1.62 V, -40 C, resistors and capacitors low),
ff_hot_lv_rchigh (ff, 1.62 V, 85 C, high), sf_hot (sf, 1.62 V, 85 C) and
fs_cold (fs, 1.62 V, -40 C). The buffer, DAC and gmint benches below were run
once each on the cascode core (revision 35837d2, buffer core and DAC
extracted, vc's capacitor then 10 pF), with `signoff sim` on the crossings
configuration. The start-up at ff_hot_lv_rchigh was run again with the final
5 pF. The whole modulator was not run at the crossings on this core.

| Figure | ss_cold_rclow | ff_hot_lv_rchigh | sf_hot | fs_cold | Row |
|---|---|---|---|---|---|
| rind_ohm | 132 | 497 | 410 | 201 | met |
| rinc_ohm | 1.61 M | 1.54 M | 1.59 M | 2.73 M | met |
| hd2_db | -95.6 | -120.3 | -110.4 | -92.5 | met |
| hd3_db | -101.2 | -97.6 | -98.7 | -107.6 | met |
| settle_ns (cbuf_step) | 119 | 262 | 228 | 134 | missed at ff_hot_lv_rchigh and sf_hot |
| settle_us (cbuf_startup, from balanced C1 nodes) | 8.7 | 13.4 (5 pF) | 18.9 | 7.1 | met |
| pm_deg (cbuf_cmfb) | 62.0 | 64.3 | 63.2 | 59.4 | met |
| pm_deg (cbuf_icm) | 84.7 | 85.5 | 85.4 | 77.9 | met |
| pm_deg (gmint_cmfb) | 54.2 | 68.9 | 68.4 | 55.3 | met |
| i1_ratio (fbdac_out) | 0.9989 | 0.9976 | 0.9991 | 0.9987 | met |
| ron_ohm (switch_ron) | 9.14 | 11.69 | 11.47 | 8.24 | met |
| vos_mv (offset, 30 samples) | -3.0 to +2.2 | -2.7 to +2.2 | -2.8 to +2.2 | -2.9 to +2.2 | met |
| r1_ohm (leak) | 42.5 M | 215 M | -799 M | 21.7 M | missed at sf_hot |

The step misses at the two hot crossings with high or typical resistors,
where the low side of the ±5 uA step keeps the least gm, and leak1 is
negative at sf_hot as at ff_hot. Both stand in signoff/pending.

## 8. Mismatch at the extreme corners

`make mismatch` runs the CMRR and offset benches over the same 30 fixed-seed
samples at tt, ss_cold and ff_hot. The ranges below were recorded on the
first cut of the buffer, before the cascode core, and that run was not
repeated on the cascode core. The sign-off figures at tt are in section 3.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmrr_db | 50.9 to 86.0 | 48.3 to 79.8 | 53.2 to 84.1 |
| shunt_cmr_db | 73.2 to 109.4 | 72.0 to 97.5 | 72.1 to 111.2 |
| vos_mv | -7.8 to +9.9 | -9.1 to +11.0 | -7.0 to +9.1 |
| vos_switch_uv | -1.8 to +2.0 | -1.8 to +2.0 | -2.4 to +2.5 |

Every sample meets the cmrr limit of 45 dB and lies within the +-16 mV trim
span at all three corners.

## 9. Biasing requirement

IBIAS must be a bandgap voltage over a res_high_po resistor, as a
power-management chip supplies it, so that I1 tracks the input resistors over
the resistor corners. Every bench models it as an ideal 1.2 V over a kit
120 kOhm res_high_po resistor, copied into the pin. I1 is centred on the
full-scale input current, 2.42 uA, because the drawn 20 kOhm resistors are
20.29 kOhm at tt and R_ind, the switch and the wiring add about 0.29 kOhm a
side.

`make records` runs the modulator with an ideal fixed 10 uA into ibias in
place of the tracking reference (signoff/records/fixed_bias.toml), with the
buffer core and the DAC extracted, and the same modulator bench with the
tracking reference beside it. The figures below were recorded on the first
cut of the buffer and were not repeated on the cascode core.

| Corner | Bias | density_pos | density_neg | density_diff | power_uw |
|---|---|---|---|---|---|
| ss_cold | bandgap over poly | 0.758 | 0.250 | 0.508 | 306 |
| ss_cold | fixed 10 uA | 0.734 | 0.270 | 0.465 | 334 |
| ff_hot | bandgap over poly | 0.750 | 0.254 | 0.496 | 483 |
| ff_hot | fixed 10 uA | 0.785 | 0.219 | 0.566 | 433 |

With the fixed bias, density_diff leaves the 0.44 to 0.56 window at ff_hot,
where the input resistors are low, as the plan predicted (0.569), and falls to
0.465 at ss_cold, where they are high. With the bandgap over poly it stays
within 0.008 of 0.5 at both.

## 10. Drawn blocks

The buffer core and the feedback DAC are drawn by one short klayout.db script
each (layout/cbuf_core.py, layout/fbdac.py, with the device helpers in
layout/kit.py). `make gds` writes build/gds/, and every models run simulates
both blocks extracted from that GDS with their wiring capacitance. Each block
is also signed off alone in a configuration of kind analog, with DRC in the
kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen,
extraction, and one row on the block. The pictures are written by
layout/png.py.

| Block | Size | Placement | Row | Result |
|---|---|---|---|---|
| cbuf_core | 146.1 by 170.4 um | MN and MC in eight isolated p-well holes under one deep n-well, two rows MN1 MC1 MC2 MN2 over MN2 MC2 MC1 MN1 so that every centroid lies at the group's centre and each MN sits beside the MC that carries its current; MD1 and MD2 in a 2 by 2 common centroid; R_s as two strips between dummies; MPC paired A B B A; XMB0, MP and MR as W=10 L=16 units in three rows with XMB0 and MP on one centroid; dummies at row ends | core_gain, differential output current over differential pin current with ideal bias, 0.985 to 1.015 | 0.999999 to 1.0; DRC, LVS and extraction pass (24,902 um2, 3,920 fF of wiring) |
| fbdac | 133.0 by 65.3 um | PMOS units in three rows whose source groups, reference and copy share one centroid; NMOS units in a 3 by 3 common-centroid array of pairs; dummies at row ends; every PMOS cascode in its own n-well | dac_ratio, I1 over the reference current, 0.98 to 1.02 | 0.990 to 1.001; DRC, LVS and extraction pass (8,691 um2, 707 fF of wiring) |

![buffer core](doc/cbuf_core.png)

![feedback DAC](doc/fbdac.png)

Each isolated p-well is tied to its device's source by a p-tap rail and adds
its junction to the deep n-well on that net, about 267 fF on each MN source
and 98 fF on each crossed node. The trims XMR1 and XMR2 are single W=10 units
16.5 um apart across one source rather than on a common centroid, since
splitting them would change their unit width and model bin. The core has no
mirror in its signal path, so its core_gain row mainly catches wiring and
sign faults. R_ind at tt reads 322.3 Ohm with the core extracted and
322.6 Ohm on the schematic (cbuf_rin, one run each).

## 11. Verification

Every figure is computed by a tested script from what a deck writes into its
run folder: scripts/measure.py for the modulator, offset and buffer benches,
scripts/measure_loop.py for the leak and overload benches,
scripts/measure_fbdac.py and scripts/measure_core.py for the drawn blocks'
rows, model/ for the sndr, calibrate and agree benches, and
scripts/logic_bench.py and scripts/logic_flow.py for the logic rows. The tests
under tests/ give each measurement a signal with a known answer, both signs or
orders wherever it picks a worst, and a missing or garbled input that must
fail. They also check that the trim array matches its generator and that the
loop benches join the buffer's two leaves as cells/cbuf.spice does, except at
the probed port.

The model's tests measure a synthetic sine with known noise, HD2 and HD3
(each within 0.5 dB), run an ideal loop at DC inputs of known density, and
fail on a DAC of the wrong sign, a DAC switched at the rising edge or a full
period late, and a decision taken on v1. density_error and residual_mv are
tested with errors of each sign in both orders, and a missing key, a garbled
value or a falling table in a parameter file fails. The noise split is tested
on a raw file of known shares, and the DAC noise against the signal amplitude.

The loop benches break each loop at a leaf port with a Tian probe:
cbuf_cmfb in the line from the CMFB amplifier to the trim gates and cbuf_icm
in the line from the input common-mode loop's node vc to MC's gates. The CMFB
loop is nested in the slower input common-mode loop, so its gain rises at low
frequency and its phase can swing through 180 degrees near its peak, and the
phase margin is read as a lag of 0 to 360 degrees at the crossover. The
common-mode tracking loop of the first cut, with its bench and its row
track_gain, was removed with the fold that it served.

The overload bench starts with the crossed pair latched, the C1 nodes at
opposite rails on the side that the +120 mV drive pushes low, and a run in
which neither integrator is outside its range before the release fails. The
start-up bench holds one C1 node at vss and the other at vdd through kit
switches until 5 us, once each way round, and reports the later of the two
settling times. After the release an ideal current of at most 2.5 uA
(2.5 uA tanh(v1 / 20 mV)) pulls v1 back in that bench, standing in for the
loop's DAC, because without the loop the open integrator would hold v1 near
0.55 V with the low node on its clamp and the inputs 1 mV apart (24 us at
tt). Both benches also run on two fixed-seed mismatch samples. With the
clamps XMK1 and XMK2 removed in a copy, the overload stays latched to the end
of its run (the note on the latched-pair benches).

`make headroom` runs benches/headroom.sp, typed out by scripts/gen_headroom.py,
on the schematic at the three 1.62 V corners, and scripts/headroom.py prints
each signal device's smallest Vds - Vdsat. scripts/measure_noise.py turns the
noise bench's device shares into one figure for each line of the noise
budget, the buffer's as the chopped estimate at the odd harmonics of
62.5 kHz weighted 8 / (pi^2 n^2).

The planted faults below are applied to a copy of the project by
`signoff run`, and each must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/cbuf_uncrossed_gates.patch | the gates of MN taken from their own side's MC source | rind row |
| tests/faults/fbdac_swapped_steering.patch | d and db swapped on the second steering pair of the drawn DAC | LVS of signoff/fbdac.toml |
| tests/faults/trimdac_missing_unit.patch | the second unit of trim bit 1 left out of the array | offset_trimmed row of the model (0.53 mV at tt) |
| tests/faults/calctl_farther_neighbour.patch | the final comparison keeps the neighbour farther from the middle | logic_bench row (22 failures) |

## 12. Use

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs every bench at every corner and judges the figures),
ngspice 45, the SKY130A process kit under `$PDK_ROOT`, Icarus Verilog, Yosys,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and Python 3 with
numpy, pytest and klayout (matplotlib for the curves). Only a `signoff run`
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending. The make targets are listed
below. Targets that judge rows exit non-zero when a row is missed, after
writing their records.

| Command | What it does |
|---|---|
| `make sim-typ` | runs the whole modulator at typical with +50 mV and -50 mV on inp and prints the ones densities over 256 cycles |
| `make model` | fits the model at every corner, runs the sndr bench and writes sndr.txt |
| `make calibrate` | runs the start-up search on the model at every corner and prints the code and residual for each offset |
| `make logic` | runs the calctl testbenches in Icarus and the OpenROAD flow |
| `make corners` | runs every bench at every corner |
| `make mismatch` | runs the CMRR and offset benches over 30 fixed-seed mismatch samples at tt, ss_cold and ff_hot |
| `make sweep` | runs the modulator at nine DC inputs at tt (signoff/records/density_sweep.toml) |
| `make gds` | writes build/gds/ from the layout scripts |
| `make layout` | builds the GDS, then signs off each drawn block in its own configuration |
| `make crossings` | runs each block's shortest bench at the corner crossings (signoff/records/crossings.toml) |
| `make records` | runs the modulator with a fixed 10 uA bias at ss_cold and ff_hot (signoff/records/fixed_bias.toml) |
| `make test` | the checks of continuous integration: the project's own tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

In use, hold rst_n low until the supply and IBIAS are up, then release it
with the clock running. Discard the bit stream until done rises. The trim
holds until the next reset. A code found at one temperature and supply does
not keep the input-referred offset within 0.4 mV once they have moved across
their ranges (-40 to 85 C, 1.62 to 1.98 V), so after such a change the search
must be run again by a reset.

## 13. Open items

The rows and items below are missed or not built and stand in
signoff/pending with their best figures. No release is cut while they do.

| Row or item | Best figure | Limit | Reason |
|---|---|---|---|
| sndr | 69.7 to 70.5 dB (model, noise an estimate) | 78 dB | the chopper does not run yet and the reference of I1 is not filtered |
| noise_i1 (project) | 168 to 191 nV/rtHz | 25 nV/rtHz | reference of I1 not filtered yet |
| noise_dacp (project) | 60 to 75 nV/rtHz | 15 nV/rtHz | DAC's PMOS sources not chopped yet |
| buffer_settle | 220 ns at fs_hot (extracted) | 200 ns | the ±5 uA step leaves 2.5 uA on the low side of MN |
| leak1 (project) | -302 MOhm at ff_hot (extracted) | +10 MOhm | the crossed cascode at the swing ends, design review finding 32 |
| headroom at fs_hot | 46 mV (XMD1) and 48 mV (DAC cascode) | 50 mV | the stack's floor and the DAC's top at 1.62 V and 85 C |
| chopper clock | not built | | ch and chb tied to the rails, next piece of work |
| corner crossings | step 262 ns, leak1 -799 MOhm, modulator not run | | as buffer_settle and leak1 |
| modulator transient time | 542 s of one thread | 4 minutes | the 20 ns step and reltol of 1e-4 that keep the comparator's decisions true |
| CI CPU time | 249.3 CPU-minutes (33.9 minutes of wall time on eight cores, `.ci/run` of revision 296f341) | 150 CPU-minutes | ten modulator and seven overload transients |

## 14. Files

The files of the project are laid out as below.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the buffer's two leaves and the level above them, and the top level |
| layout/ | the drawing scripts of the drawn blocks, their device helpers and the picture script |
| rtl/ | the calibration controller calctl |
| flow/calctl/ | the OpenROAD flow settings and constraints of calctl |
| benches/ | ngspice decks, one a bench, and benches/logic/ for the Icarus testbenches |
| model/ | the loop model, its parameter runs, the SNDR measurement, the trim search and the model benches |
| scripts/ | the measurements that turn what a deck writes into figures, the logic bench and flow scripts, and the curves |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| signoff/records/ | configurations of recorded runs that are not sign-off (crossings, fixed bias, density sweep) |
| sndr.txt | SNDR of the model at every corner, written by `make model` |
| doc/design_review.rst | the review findings and the bench or row that covers each |
| doc/notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | tests of the measurements, the model and generated netlists, test inputs in tests/cases/, and the planted faults |
