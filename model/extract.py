# ---------------------------------------------------------------------------
# extract.py   model parameters from block simulations
# ---------------------------------------------------------------------------
"""Runs the block benches of one corner through the sign-off header and
netlist and turns what they wrote into the model's parameter file.

Every current is the differential current into a node pair, half of the
current into the positive node less that into the negative node. The top
level wires the buffer's outp to v1n, the DAC's o1p to v1n and o2p to v2n,
and gmint's and the comparator's positive inputs to v1p and v2p."""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import MeasureError, read_finite, read_values          # noqa: E402
from measure_loop import differential_resistance                    # noqa: E402

CLOCK_HZ        = 1e6
NOISE_COVERAGE  = 0.02      # device shares against the total, before any split
NOISE_TABLE_TOP = 10e3      # Hz, last point of the model's noise table
COMP_CYCLES     = 80
COMP_FIRST_EDGE = 0.25e-6
COMP_READ_DELAY = 0.7e-6    # after the falling edge, the latch holds
SPICE_ERRORS    = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|"
                             r"could not find a valid modelname|singular matrix|"
                             r"unknown subckt|no such vector|timestep too small",
                             re.IGNORECASE)


class ExtractError(Exception):
    pass


# ---------------------------------------------------------------------------
# Running a deck
# ---------------------------------------------------------------------------

def environment():
    """Header and netlist that sign-off wrote for this corner or sample."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    found = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in found.items() if not value]
    if missing:
        raise ExtractError("not run by sign-off: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(found[name]):
            raise ExtractError(f"{name}: {found[name]} missing")
    return found


def leaf_cells(netlist):
    with open(netlist) as handle:
        return {line.split()[1].lower() for line in handle
                if line.lower().startswith(".subckt")}


def assemble(deck, env, edits=()):
    """The deck's text with the corner's header and netlist in place of the
    leaf cells' schematics. Parents (cbuf, tsushuntmod) stay as includes."""
    leaves = leaf_cells(env["SIGNOFF_NETLIST"])
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    out = [lines[0],
           f".include {env['SIGNOFF_HEADER']}",
           f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = match.group(1)
            cell = os.path.splitext(os.path.basename(path))[0].lower()
            if cell not in leaves:
                out.append(f".include {os.path.join(ROOT, path)}")
            continue
        out.append(line)
    text = "\n".join(out) + "\n"
    for old, new in edits:
        if old not in text:
            raise ExtractError(f"{deck}: edit target {old!r} not found")
        text = text.replace(old, new)
    return text


def run_deck(deck, env, folder_name, edits=()):
    """Runs one deck in its own folder under the bench's run folder."""
    folder = os.path.join(env["SIGNOFF_DIR"], folder_name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(assemble(deck, env, edits))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        bad = [line.strip() for line in handle if SPICE_ERRORS.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise ExtractError(f"{deck}: ngspice failed ({detail}), see {log}")
    return folder


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

# The top level ties ch high and chb low, the phase of the first sweep. The
# swapped phase serves the hd2 row alone, so the model's run leaves it out.
LIN_SWAPPED_PHASE = ("alter ech gain=0\n"
                     "alter echb gain=1\n"
                     "dc Vshunt -0.06 0.06 5m\n"
                     "wrdata cbuf_lin_swapped.txt i(Vmeasp) i(Vmeasn)\n")


def input_conversion(env):
    """Buffer output current into the C1 pair against shunt voltage."""
    folder = run_deck("benches/cbuf_lin.sp", env, "cbuf_lin", edits=[(LIN_SWAPPED_PHASE, "")])
    run = read_finite(os.path.join(folder, "cbuf_lin.txt"), ["measp", "measn"])
    current = (run["measn"] - run["measp"]) / 2
    return {"vin_v": run["time"].tolist(), "i_a": current.tolist()}


TRIM_BITS      = 6
TRIM_CODES     = 1 << TRIM_BITS
TRIM_CARRIES   = ((7, 8), (15, 16), (23, 24), (31, 32), (39, 40), (47, 48), (55, 56))
TRIM_SUM_LIMIT = 0.02       # LSB, largest error of the bit sum at a simulated code
TRIM_LEVEL     = 0.02       # of vdd, how near its rail a bit line must sit

TRIM_PATHS = {
    "full":   tuple(sorted({0, TRIM_CODES - 1}
                           | {1 << bit for bit in range(TRIM_BITS)}
                           | {code for pair in TRIM_CARRIES for code in pair})),
    "middle": (31, 32, 33),
}


def trim_path_lines(codes):
    """Bit-line sources and sweep of the trim_steps deck for a list of codes,
    one code a volt of node s."""
    sources = []
    for bit in range(TRIM_BITS):
        points = ", ".join(f"{index}, {(code >> bit) & 1}" for index, code in enumerate(codes))
        sources.append(f"Bt{bit}    t{bit}    0      v = {{vdd}} * pwl(v(s), {points})")
    sweep = f"dc Vpath 0 {len(codes) - 1} 1"
    return "\n".join(sources) + "\n", sweep + "\n"


def trim_path_edits(codes):
    """Edits that turn the deck's own path, the full one, into this one."""
    full = trim_path_lines(TRIM_PATHS["full"])
    return list(zip(full, trim_path_lines(codes)))


def read_trim_path(path, codes):
    """Differential current into the C1 pair at each code of the path. The
    code is decoded from the bit lines themselves and must be the path's."""
    names = ["supply"] + [f"t{bit}" for bit in range(TRIM_BITS)] + ["measp", "measn"]
    run = read_finite(path, names)
    if len(run["time"]) != len(codes) or not np.allclose(run["time"], np.arange(len(codes)),
                                                         rtol=0, atol=1e-6):
        raise ExtractError(f"{path}: expected the path's {len(codes)} codes in order")
    currents = {}
    for index, code in enumerate(codes):
        supply = run["supply"][index]
        lines = np.array([run[f"t{bit}"][index] for bit in range(TRIM_BITS)]) / supply
        high = lines > 0.5
        if np.any(np.abs(lines - high) > TRIM_LEVEL):
            raise ExtractError(f"{path}: a bit line sits off its rail at path point {index}")
        found = int(sum(1 << bit for bit in range(TRIM_BITS) if high[bit]))
        if found != code:
            raise ExtractError(f"{path}: code {found} where the path holds {code}")
        currents[code] = float(run["measn"][index] - run["measp"][index]) / 2
    return currents


def superpose(currents, limit=TRIM_SUM_LIMIT):
    """Current at every code as code 0 plus the step of each set bit, each
    bit's step simulated alone. Every other simulated code is compared with
    the sum, and an error beyond limit (LSB) fails.

    Returns the 64 currents and each compared code's error in LSB."""
    needed = [0] + [1 << bit for bit in range(TRIM_BITS)]
    missing = [code for code in needed if code not in currents]
    if missing:
        raise ExtractError(f"trim_steps: codes {missing} were not simulated")
    base = currents[0]
    steps = [currents[1 << bit] - base for bit in range(TRIM_BITS)]
    lsb = sum(steps) / (TRIM_CODES - 1)
    if not lsb > 0:
        raise ExtractError(f"trim_steps: the trim current does not rise with the code (LSB {lsb:.4g} A)")
    table = [base + sum(steps[bit] for bit in range(TRIM_BITS) if code >> bit & 1)
             for code in range(TRIM_CODES)]
    errors = {code: (current - table[code]) / lsb for code, current in sorted(currents.items())
              if code not in needed}
    worst = max(errors.items(), key=lambda item: abs(item[1]), default=(None, 0.0))
    if abs(worst[1]) > limit:
        raise ExtractError(f"trim_steps: code {worst[0]} lies {worst[1]:+.4f} LSB from the sum "
                           f"of its bits, beyond {limit} LSB")
    return table, errors


def trim_steps(env, input_table, sweep="full"):
    """Current added by the trim DAC at each code, against the buffer alone.
    The full sweep sums the bits and checks the sum at the carries and at
    code 63. The middle sweep serves benches that hold the code at 32."""
    codes = TRIM_PATHS[sweep]
    folder = run_deck("benches/trim_steps.sp", env, f"trim_steps_{sweep}",
                      edits=trim_path_edits(codes))
    currents = read_trim_path(os.path.join(folder, "trim_steps.txt"), codes)
    if sweep == "full":
        table, errors = superpose(currents)
        lines = [f"{code:4d}  {currents[code]:.9e}  {table[code]:.9e}  {error:+.5f}"
                 for code, error in errors.items()]
        with open(os.path.join(folder, "superposition.txt"), "w") as handle:
            handle.write("# code  simulated_a  bit_sum_a  error_lsb\n" + "\n".join(lines) + "\n")
        worst = max(abs(error) for error in errors.values())
        print(f"trim_steps: sum of the bits within {worst:.5f} LSB at {len(errors)} codes",
              file=sys.stderr)
        codes = range(TRIM_CODES)
    else:
        table = [currents[code] for code in codes]
    zero = float(np.interp(0.0, input_table["vin_v"], input_table["i_a"]))
    return {"code": list(codes), "i_a": [current - zero for current in table]}


def dac_currents(env):
    """I1 and I2 from the bias chain, each pair held at mid-supply."""
    folder = run_deck("benches/model_dac.sp", env, "model_dac")
    names = ["o1p_high_a", "o1n_high_a", "o2p_high_a", "o2n_high_a",
             "o1p_low_a", "o1n_low_a", "o2p_low_a", "o2n_low_a"]
    values = read_values(os.path.join(folder, "model_dac.txt"), names)
    # o1p is wired to v1n and o2p to v2n; d high is a one
    dac1 = [(values[f"o1n_{level}_a"] - values[f"o1p_{level}_a"]) / 2 for level in ("low", "high")]
    dac2 = [(values[f"o2n_{level}_a"] - values[f"o2p_{level}_a"]) / 2 for level in ("low", "high")]
    return dac1, dac2


def gm_stage(env):
    """Second integrator's output current against its input, and the output
    common mode that its own loop sets, for the comparator bench."""
    folder = run_deck("benches/gmint_lin.sp", env, "gmint_lin")
    run = read_finite(os.path.join(folder, "gmint_lin.txt"), ["measp", "measn", "common"])
    current = (run["measp"] - run["measn"]) / 2
    middle = int(np.argmin(np.abs(run["time"])))
    return {"v1_v": run["time"].tolist(), "i_a": current.tolist()}, float(run["common"][middle])


def comparator_offset(env, common):
    """Input at which the decisions change sign on a slow ramp."""
    folder = run_deck("benches/comp_offset.sp", env, "comp_offset",
                      edits=[(".param common=0.6", f".param common={common:.6g}")])
    run = read_finite(os.path.join(folder, "comp_offset.txt"), ["input", "q"])
    edges = COMP_FIRST_EDGE + np.arange(COMP_CYCLES) / CLOCK_HZ
    inputs = np.interp(edges, run["time"], run["input"])
    decisions = np.interp(edges + COMP_READ_DELAY, run["time"], run["q"]) > midlevel(run)
    return decision_threshold(inputs, decisions)


def midlevel(run):
    return (np.max(run["q"]) + np.min(run["q"])) / 2


def decision_threshold(inputs, decisions):
    """Midpoint between the highest input read low and the lowest read high.
    The decisions must change exactly once along the ramp."""
    inputs = np.asarray(inputs, dtype=float)
    high = np.asarray(decisions, dtype=float) > 0.5
    if len(inputs) < 4 or np.any(np.diff(inputs) <= 0):
        raise ExtractError("the comparator ramp must rise")
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 1 or high[0] or not high[-1]:
        raise ExtractError(f"the comparator's decisions change {len(changes)} times on the ramp")
    index = changes[0]
    return float((inputs[index] + inputs[index + 1]) / 2)


def leak_and_capacitance(env):
    """Differential R and C of both pairs at 1 Hz, mid swing, both bits.
    R is the mean conductance of the two bits, C the mean capacitance. The
    leak bench runs at mid swing alone here; its row covers the swing ends."""
    folder = run_deck("benches/leak.sp", env, "leak",
                      edits=[("let k = 1\n  while k <= 3", "let k = 2\n  while k <= 2")])
    figures = {}
    for integrator in (1, 2):
        conductances, capacitances = [], []
        for bit in (1, 0):
            path = os.path.join(folder, f"leak{integrator}_d{bit}_mid.txt")
            run = read_finite(path, ["vre", "vim", "ire", "iim"])
            voltage = run["vre"] + 1j * run["vim"]
            current = run["ire"] + 1j * run["iim"]
            resistance = differential_resistance(run["time"], voltage, current)
            point = int(np.argmin(np.abs(run["time"] - 1.0)))
            admittance = current[point] / voltage[point]
            conductances.append(1 / resistance)
            capacitances.append(admittance.imag / (2 * math.pi * run["time"][point]))
        figures[f"r{integrator}_ohm"] = float(1 / np.mean(conductances))
        figures[f"c{integrator}_f"] = float(np.mean(capacitances))
    return figures


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values."""
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise ExtractError(f"{path}: not an ASCII raw file of real values")
    if len(values) != count * points:
        raise ExtractError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def reference_path(name):
    """Devices whose noise moves the magnitude of the steered DAC current:
    the bias block and the DAC's NMOS reference, tails and switches. With
    the bit held, .noise counts them as an input noise, but in the loop the
    bit stream multiplies them, so the model applies them to I1."""
    return (name.startswith("onoise.m.xmod.xbias.")
            or (name.startswith("onoise.m.xmod.xdac.") and "nfet" in name))


def device_totals(vectors):
    """Each device's own output density, without its component vectors."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum"]
    present = set(names)
    totals = []
    for name in names:
        parent = re.split(r"[._](?=[^._]*$)", name)[0]
        if parent not in present:
            totals.append(name)
    return totals


def input_noise(env, slope, current):
    """Input-referred noise of the front end with the bit held at one. An
    estimate: ngspice's .noise of a frozen clocked circuit.

    v_rthz is the density at the input of every device but the reference
    path; dac1_relative_rthz is the reference path's density as a share of
    I1 (current is I1, slope the input conversion at zero, amperes per volt)."""
    folder = run_deck("benches/noise.sp", env, "noise")
    vectors = read_raw(os.path.join(folder, "noise.raw"))
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise ExtractError(f"noise: vector {name} missing")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    totals = device_totals(vectors)
    power = sum(vectors[name] ** 2 for name in totals)
    coverage = np.sqrt(power) / vectors["onoise_spectrum"]
    if np.any(np.abs(coverage - 1) > NOISE_COVERAGE):
        raise ExtractError(f"noise: device shares add up to {coverage.min():.3f} to "
                           f"{coverage.max():.3f} of the total")
    reference = sum(vectors[name] ** 2 for name in totals if reference_path(name))
    additive = np.sqrt(np.maximum(vectors["inoise_spectrum"] ** 2 - reference / gain ** 2, 0))
    if np.any(additive <= 0):
        raise ExtractError("noise: the reference path carries the whole input noise")
    relative = np.sqrt(reference) / gain * slope / current

    # Keep the model's table to 10 kHz, where the run stopped before it
    # reached the chopper's harmonics. shaped_noise holds the DAC's table flat
    # above its last point, so the points above would change the model's noise.
    kept = vectors["frequency"] <= NOISE_TABLE_TOP * (1 + 1e-9)
    return {"f_hz": vectors["frequency"][kept].tolist(), "v_rthz": additive[kept].tolist(),
            "dac1_relative_rthz": relative[kept].tolist(),
            "total_v_rthz": vectors["inoise_spectrum"][kept].tolist()}


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def source_of(env):
    """Which blocks the netlist carries as extracted layout."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        drawn = [match.group(1) for match in
                 (re.match(r"\*\s*(\S+), extracted", line) for line in handle) if match]
    return "schematic" if not drawn else "schematic, " + " and ".join(drawn) + " extracted"


def extract(env=None, trim="full", noise=True):
    env = env or environment()
    table = input_conversion(env)
    dac1, dac2 = dac_currents(env)
    gm, common = gm_stage(env)
    params = {
        "corner":        env["SIGNOFF_CORNER"],
        "source":        source_of(env),
        "clock_hz":      CLOCK_HZ,
        "input":         table,
        "trim":          trim_steps(env, table, trim),
        "dac1_a":        dac1,
        "dac2_a":        dac2,
        "gm":            gm,
        "comp_offset_v": comparator_offset(env, common),
    }
    params.update(leak_and_capacitance(env))
    if noise:
        slope = float(np.gradient(table["i_a"], table["vin_v"])[len(table["vin_v"]) // 2])
        params["noise"] = input_noise(env, abs(slope), abs(dac1[1] - dac1[0]) / 2)
    path = os.path.join(env["SIGNOFF_DIR"], "params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    return params, path


if __name__ == "__main__":
    try:
        _, written = extract()
    except (ExtractError, MeasureError) as error:
        sys.exit(f"extract: {error}")
    print(f"wrote {written}", file=sys.stderr)
