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
current into every block.

```
 inp --Sp--[R 20k]--+ in_p               +--- C1 40p ---+              +--- C2 30p ---+
                    |                    |              |              |              |
 inn --Sn--[R 20k]--+ in_n --> cbuf ---> v1p/v1n -----> gmint -------> v2p/v2n --> comp --> flip-flop --> bit
     Sgp, Sgn to vss (cal)               ^                             ^          (clk rise)  (clk fall)   |
                    ^                    |                             |                                   |
   trimdac(trim) ---+               fbdac I1                       fbdac I2 <------------ d, db -----------+
```

## 2. Pins

The top-level subcircuit tsushuntmod (cells/tsushuntmod.spice) has the pins
listed below.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | shunt sense lines; inn is the line at ground |
| ibias | input | 10 uA reference current into the pin (see section 4) |
| clk | input | 1 MHz clock |
| trim5 ... trim0 | input | offset trim code, offset binary, mid-scale 32 |
| cal | input | high during the start-up offset search: opens Sp and Sn, closes Sgp and Sgn |
| bit | output | retimed modulator bit, changes after the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Results

Every figure below comes from one `signoff run signoff/tsushuntmod.toml`,
made by `.ci/run` in a clean clone, on the circuits of this revision and on
the schematic: every
block is simulated from its SPICE netlist with estimated wire loads, and no
layout is extracted yet. Rows with a corner range hold at the five corners
tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 85 C, low), sf_cold (sf, 1.62 V, -40 C) and fs_hot (fs, 1.62 V,
85 C). Mismatch rows use 30 fixed-seed samples at tt.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| density_diff | 0.44 to 0.56 | 0.480 to 0.484 | five corners | schematic | met on the schematic; the specification binds it on the extracted core |
| function_typ | 0.44 to 0.56 | 0.484 (0.746 and 0.262) | tt | schematic | met |
| power | 400 uW or less | 370 uW | tt | schematic | met |
| rind | 20 to 1000 Ohm | 178 to 375 Ohm | five corners | schematic | met on the schematic; the specification binds it extracted |
| rind_stretch | 250 Ohm or less | 178 to 375 Ohm | five corners | schematic | missed at tt, ss_cold, ff_hot and fs_hot (stretch) |
| cmrr | 45 dB or more | 9.4 to 48.8 dB | tt, 30 samples | schematic | not met, pending |
| offset_untrimmed | -16 to +16 mV | -10.7 to +6.2 mV | tt, 30 samples | schematic | met |
| offset_trimmed | 0.4 mV or less | not measured | | model | not built, pending |
| sndr | 78 dB or more | not measured | | model | not built, pending |
| buffer_settle | 200 ns or less | 97 to 120 ns | five corners | schematic | met |
| buffer_overshoot | 25 % or less | 0.007 to 0.012 % | five corners | schematic | met |
| buffer_cmfb_pm | 45 deg or more | 56.4 to 65.4 deg | five corners | schematic | met |
| buffer_icm_pm | 45 deg or more | 94.6 to 96.0 deg | five corners | schematic | met |
| gmint_cmfb_pm | 45 deg or more | 55.4 to 67.9 deg | five corners | schematic | met |
| buffer_startup | 20 us or less | 1.8 to 2.6 us | five corners | schematic | met |
| model_agreement | 0.02 or less | not measured | | model | not built, pending |
| logic rows | | not measured | | | calibration logic not built, pending |
| rind_cm_neg (review) | 20 to 1000 Ohm | 163 to 354 Ohm | five corners | schematic | met |
| rind_cm_pos (review) | 20 to 1000 Ohm | 193 to 399 Ohm | five corners | schematic | met |
| rinc (review) | 10 kOhm or more | 586 to 721 kOhm | five corners | schematic | met |
| v1_range (review) | 0.3 V or less | 0.200 to 0.311 V | five corners | schematic | missed at ff_hot, pending |
| v2_range (review) | 0.6 V or less | 0.222 to 0.561 V | five corners | schematic | met |
| switch_ron (review) | 15 Ohm or less | 7.6 to 12.5 Ohm | five corners | schematic | met |
| offset_switch (review) | -20 to +20 uV | -1.4 to +2.4 uV | tt, 30 samples | schematic | met |

cmrr_db refers both current gains to the currents at the buffer pins, so it
is the buffer's own CMRR. Referred to the Norton current behind the 20 kOhm
resistors it would read about 30 dB higher, because R_inc is about 35 times
R_in, and it would still miss the limit in its worst sample.

The modulator bench holds inn at ground, puts +50 mV and then -50 mV on inp,
holds the trim code at 32 and cal low, and counts the ones of cycles 32 to
287. Both integrators start at mid-supply, as they are after the start-up
offset search, rather than at the rails of an open integrator's DC solution.
It gave the ones densities below at each corner, in the same run.

| Corner | density_pos | density_neg | density_diff | power_uw | v1_peak_v | v2_peak_v |
|---|---|---|---|---|---|---|
| tt | 0.746 | 0.262 | 0.484 | 370 | 0.296 | 0.449 |
| ss_cold | 0.742 | 0.262 | 0.480 | 302 | 0.200 | 0.222 |
| ff_hot | 0.746 | 0.266 | 0.480 | 459 | 0.311 | 0.561 |
| sf_cold | 0.742 | 0.258 | 0.484 | 339 | 0.274 | 0.450 |
| fs_hot | 0.742 | 0.258 | 0.484 | 322 | 0.216 | 0.242 |

Run times were measured with `signoff sim` at tt on one ngspice thread, on
the revision before the input switches were widened from W = 60 to 80 um.
With the machine otherwise idle, the modulator deck took 419 s for its two
288-cycle transients, 201 s for the +50 mV run (with the model load and the
operating point) and 217 s for the -50 mV run, within the 4 minutes allowed
for one transient. In the sign-off run, with the other benches and corners
running beside it on the eight cores, each transient took 4.4 to 5.3
minutes. Every block bench took 1.5 to 8.8 s at one corner. The whole
`.ci/run` took about 5 to 10 minutes.

## 4. Biasing requirement

IBIAS must be a bandgap voltage over a res_high_po resistor, as a
power-management chip supplies it, so that I1 tracks the input resistors over
the resistor corners. Every bench models it as an ideal 1.2 V over a kit
120 kOhm res_high_po resistor, copied into the pin. The gain that an
untracking fixed 10 uA bias would give has not been recorded yet.

## 5. Use

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs every bench at every corner and judges the figures),
ngspice 45, the SKY130A process kit under `$PDK_ROOT`, and Python 3 with
numpy and pytest. Only a `signoff run` whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. The make targets are listed below.

| Command | What it does |
|---|---|
| `make sim-typ` | runs the whole modulator at typical with +50 mV and -50 mV on inp and prints the ones densities over 256 cycles |
| `make corners` | runs every bench at every corner |
| `make mismatch` | runs the CMRR and offset benches over 30 fixed-seed mismatch samples |
| `make test` | the checks of continuous integration: the project's own tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make layout`, `make calibrate` and `make model` are not built yet. The
drawn blocks, the Python model, the calibration logic and the planted faults
stand in signoff/pending until they are.

## 6. Parts not built yet

The parts below are specified but not built. Each stands in signoff/pending,
and each carries a rule that its checks must keep.

| Part | Rule its checks must keep |
|---|---|
| drawn cbuf core and fbdac | Once drawn, both get their layout key in signoff/tsushuntmod.toml, so that the modulator, cbuf_rin and every other deck that instantiates them simulate the netlists extracted in the same run, and a missing layout fails the run. Until then rind and density_diff are judged on the schematic, although the specification binds them on the extracted core. |
| agree bench | density_error is the absolute difference between the model's and the transistors' ones density at +50 mV over 256 cycles, so that an error of either sign counts. |
| calibrate bench | residual_mv is the largest absolute residual over the whole trim span, including +-15.3 and +-15.9 mV, so that a large negative residual is never hidden behind a small positive one. |
| sndr bench | The noise is an estimate from .noise at the same corner and is labelled as one. |
| calctl | Synthesisable SystemVerilog with a self-checking bench around the model, an Icarus reset test that fails on any unknown output, and the stock OpenROAD flow. |

## 7. Files

The files of the project are laid out as below.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks, one a bench of signoff/tsushuntmod.toml |
| scripts/measure.py | figures of the modulator and offset benches from the waveforms they write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst | the review findings and the bench or row that covers each |
| doc/notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | tests of the measurements, of generated netlists and of the devices that the phase-margin benches rebuild |
