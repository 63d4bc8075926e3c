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

RESULTS_TABLE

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
signoff/pending.

| Command | What it does |
|---|---|
| `make sim-typ` | runs the whole modulator at typical with +50 mV and -50 mV on inp and prints the ones densities over 256 cycles |
| `make corners` | runs every bench at every corner |
| `make mismatch` | runs the CMRR and offset benches over 30 fixed-seed mismatch samples |
| `make test` | the checks of continuous integration: the project's own tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make layout`, `make calibrate` and `make model` are not built yet. The
drawn blocks, the Python model, the calibration logic and the planted faults
stand in signoff/pending until they are.

## 6. Files

The files of the project are laid out as below.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks, one a bench of signoff/tsushuntmod.toml |
| scripts/measure.py | figures of the modulator and offset benches from the waveforms they write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst | the review findings and the bench or row that covers each |
| doc/notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | tests of the measurements and of generated netlists |
