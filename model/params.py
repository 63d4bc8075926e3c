# ---------------------------------------------------------------------------
# params.py   parameter file of one corner
# ---------------------------------------------------------------------------
"""Reads and checks the JSON parameter file of one corner.

Every current is the differential current into a node pair, half of the
current into the positive node less the current into the negative node, so
that C dv/dt = i for the pair's differential capacitance C and a differential
resistance R gives i = -v/R. The state equations of the model are

    C1 dv1/dt = i_in(vin) + i_trim(code) + i_dac1[b] - v1/R1
    C2 dv2/dt = i_gm(v1) + i_dac2[b] - v2/R2

Nothing has a default. A key that is missing, unknown, of the wrong type or
shape, or not finite raises ParamsError, and so does a file whose signs do not
give negative feedback: i_in and i_gm must rise through 0 V and a one must
pull v1 and v2 down."""

import json
import math
import os

import numpy as np

TRIM_CODES = 64

KEYS = {"corner", "source", "clock_hz", "c1_f", "c2_f", "r1_ohm", "r2_ohm",
        "input", "trim", "dac1_a", "dac2_a", "gm", "comp_offset_v"}
OPTIONAL_KEYS = {"noise"}
NOISE_KEYS = {"f_hz", "v_rthz"}
OPTIONAL_NOISE_KEYS = {"dac1_relative_rthz", "total_v_rthz"}


class ParamsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

class Spline:
    """Not-a-knot cubic spline through a strictly increasing table. Two points
    give a line and three a parabola. It evaluates anywhere, so the caller
    owns the range check."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        curvature = self._curvature(x, y)
        step = np.diff(x)
        self.knots = x
        self.low = float(x[0])
        self.high = float(x[-1])
        self.a = y[:-1]
        self.b = np.diff(y) / step - step * (2 * curvature[:-1] + curvature[1:]) / 6
        self.c = curvature[:-1] / 2
        self.d = np.diff(curvature) / (6 * step)

        # plain lists for the loop's scalar calls
        self.knot_list = x[:-1].tolist()
        self.rows = list(zip(self.a.tolist(), self.b.tolist(), self.c.tolist(), self.d.tolist()))

    @staticmethod
    def _curvature(x, y):
        """Second derivative at each knot."""
        count = len(x)
        step = np.diff(x)
        slope = np.diff(y) / step
        if count == 2:
            return np.zeros(2)
        if count == 3:
            return np.full(3, 2 * (slope[1] - slope[0]) / (step[0] + step[1]))

        # interior rows, h[i-1] M[i-1] + 2 (h[i-1] + h[i]) M[i] + h[i] M[i+1] = rhs[i]
        lower = step[:-1].copy()
        diagonal = 2 * (step[:-1] + step[1:])
        upper = step[1:].copy()
        rhs = 6 * np.diff(slope)

        # not-a-knot ends: the third derivative is continuous at the second
        # and the last but one knot, which gives M[0] and M[-1] in terms of
        # their two neighbours
        first = ((step[0] + step[1]) / step[1], -step[0] / step[1])
        last = ((step[-1] + step[-2]) / step[-2], -step[-1] / step[-2])
        diagonal[0] += lower[0] * first[0]
        upper[0] += lower[0] * first[1]
        diagonal[-1] += upper[-1] * last[0]
        lower[-1] += upper[-1] * last[1]

        inner = tridiagonal(lower, diagonal, upper, rhs)
        start = first[0] * inner[0] + first[1] * inner[1]
        end = last[0] * inner[-1] + last[1] * inner[-2]
        return np.concatenate([[start], inner, [end]])

    def __call__(self, values):
        values = np.asarray(values, dtype=float)
        index = np.clip(np.searchsorted(self.knots, values, side="right") - 1,
                        0, len(self.knots) - 2)
        dx = values - self.knots[index]
        return self.a[index] + dx * (self.b[index] + dx * (self.c[index] + dx * self.d[index]))

    def derivative(self, value):
        index = int(np.clip(np.searchsorted(self.knots, value, side="right") - 1,
                            0, len(self.knots) - 2))
        dx = value - self.knots[index]
        return float(self.b[index] + dx * (2 * self.c[index] + 3 * dx * self.d[index]))


def tridiagonal(lower, diagonal, upper, rhs):
    """Thomas solution of a tridiagonal system. lower[0] and upper[-1] are
    outside the matrix and unused."""
    count = len(diagonal)
    diagonal = diagonal.astype(float)
    rhs = rhs.astype(float)
    for row in range(1, count):
        factor = lower[row] / diagonal[row - 1]
        diagonal[row] -= factor * upper[row - 1]
        rhs[row] -= factor * rhs[row - 1]
    solution = np.empty(count)
    solution[-1] = rhs[-1] / diagonal[-1]
    for row in range(count - 2, -1, -1):
        solution[row] = (rhs[row] - upper[row] * solution[row + 1]) / diagonal[row]
    return solution


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

class Params:
    """The checked parameters of one corner, with i_in and i_gm as splines."""

    def __init__(self, data, origin):
        self.origin = origin
        fields = Fields(data, origin)
        fields.exactly(KEYS, OPTIONAL_KEYS)

        self.corner = fields.text("corner")
        self.source = fields.text("source")
        self.clock_hz = fields.positive("clock_hz")
        self.c1_f = fields.positive("c1_f")
        self.c2_f = fields.positive("c2_f")
        self.r1_ohm = fields.positive("r1_ohm")
        self.r2_ohm = fields.positive("r2_ohm")
        self.comp_offset_v = fields.number("comp_offset_v")
        self.dac1_a = fields.numbers("dac1_a", length=2)
        self.dac2_a = fields.numbers("dac2_a", length=2)

        self.input_v, self.input_a = fields.table("input", "vin_v", "i_a")
        self.gm_v, self.gm_a = fields.table("gm", "v1_v", "i_a")
        self.noise_f_hz = self.noise_v_rthz = self.noise_dac1_relative = None
        if "noise" in data:
            self._read_noise(Fields(data["noise"], f"{origin}: noise"))

        # A bench that needs only the codes around 32 may sweep just those.
        codes, currents = fields.table("trim", "code", "i_a")
        if any(code != int(code) or not 0 <= code < TRIM_CODES for code in codes):
            raise ParamsError(f"{origin}: trim: codes must be integers from 0 to {TRIM_CODES - 1}")
        self.trim_a = {int(code): current for code, current in zip(codes, currents)}

        self.input_spline = Spline(self.input_v, self.input_a)
        self.gm_spline = Spline(self.gm_v, self.gm_a)
        self._check_feedback()

    def _read_noise(self, fields):
        fields.exactly(NOISE_KEYS, OPTIONAL_NOISE_KEYS)
        self.noise_f_hz = fields.numbers("f_hz")
        self.noise_v_rthz = fields.numbers("v_rthz", length=len(self.noise_f_hz))
        if len(self.noise_f_hz) < 2 or any(later <= earlier for earlier, later
                                           in zip(self.noise_f_hz, self.noise_f_hz[1:])):
            raise ParamsError(f"{fields.where}: f_hz is not strictly increasing over 2 points or more")
        if self.noise_f_hz[0] <= 0 or min(self.noise_v_rthz) <= 0:
            raise ParamsError(f"{fields.where}: frequencies and densities must be positive")
        if "dac1_relative_rthz" in fields.data:
            self.noise_dac1_relative = fields.numbers("dac1_relative_rthz",
                                                      length=len(self.noise_f_hz))
            if min(self.noise_dac1_relative) < 0:
                raise ParamsError(f"{fields.where}: dac1_relative_rthz must not be negative")
        if "total_v_rthz" in fields.data:
            fields.numbers("total_v_rthz", length=len(self.noise_f_hz))

    @property
    def full_trim(self):
        return sorted(self.trim_a) == list(range(TRIM_CODES))

    def _check_feedback(self):
        for name, spline in (("input", self.input_spline), ("gm", self.gm_spline)):
            if not spline.low <= 0 <= spline.high:
                raise ParamsError(f"{self.origin}: {name} table does not hold 0 V")
            if spline.derivative(0.0) <= 0:
                raise ParamsError(f"{self.origin}: {name} current does not rise at 0 V")
        if not (self.dac1_a[1] < self.dac1_a[0] and self.dac2_a[1] < self.dac2_a[0]):
            raise ParamsError(f"{self.origin}: a one must pull v1 and v2 down "
                              f"(dac1_a {self.dac1_a}, dac2_a {self.dac2_a})")

    @property
    def period(self):
        return 1.0 / self.clock_hz

    def input_current(self, vin):
        """i_in at each input voltage. The table is never extrapolated."""
        vin = np.asarray(vin, dtype=float)
        if not np.all(np.isfinite(vin)):
            raise ParamsError(f"{self.origin}: input voltage is not finite")
        low, high = self.input_spline.low, self.input_spline.high
        if vin.size and (vin.min() < low or vin.max() > high):
            raise ParamsError(f"{self.origin}: input {vin.min():.6g} to {vin.max():.6g} V "
                              f"leaves the input table ({low:.6g} to {high:.6g} V)")
        return self.input_spline(vin)

    def input_slope(self, vin=0.0):
        """Small-signal d i_in / d vin."""
        self.input_current(vin)
        return self.input_spline.derivative(vin)

    def trim_current(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code < TRIM_CODES:
            raise ParamsError(f"trim code {code!r} is not an integer from 0 to {TRIM_CODES - 1}")
        if int(code) not in self.trim_a:
            raise ParamsError(f"{self.origin}: trim code {code} was not simulated")
        return self.trim_a[int(code)]


class Fields:
    """Typed access to the keys of one JSON object."""

    def __init__(self, data, where):
        if not isinstance(data, dict):
            raise ParamsError(f"{where}: expected an object")
        self.data = data
        self.where = where

    def exactly(self, keys, optional=frozenset()):
        missing = sorted(keys - set(self.data))
        unknown = sorted(set(self.data) - keys - optional)
        if missing:
            raise ParamsError(f"{self.where}: missing {', '.join(missing)}")
        if unknown:
            raise ParamsError(f"{self.where}: unknown {', '.join(unknown)}")

    def text(self, key):
        value = self.data[key]
        if not isinstance(value, str) or not value.strip():
            raise ParamsError(f"{self.where}: {key} must be a non-empty string")
        return value

    def number(self, key, value=None):
        value = self.data[key] if value is None else value
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamsError(f"{self.where}: {key} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise ParamsError(f"{self.where}: {key} is not finite")
        return float(value)

    def positive(self, key):
        value = self.number(key)
        if value <= 0:
            raise ParamsError(f"{self.where}: {key} must be positive")
        return value

    def numbers(self, key, length=None):
        values = self.data[key]
        if not isinstance(values, list):
            raise ParamsError(f"{self.where}: {key} must be a list")
        if length is not None and len(values) != length:
            raise ParamsError(f"{self.where}: {key} must hold {length} values")
        return [self.number(f"{key}[{index}]", value) for index, value in enumerate(values)]

    def table(self, key, abscissa, ordinate):
        fields = Fields(self.data[key], f"{self.where}: {key}")
        fields.exactly({abscissa, ordinate})
        x = fields.numbers(abscissa)
        y = fields.numbers(ordinate)
        if len(x) < 2:
            raise ParamsError(f"{self.where}: {key} needs at least 2 points")
        if len(x) != len(y):
            raise ParamsError(f"{self.where}: {key}: {abscissa} and {ordinate} differ in length")
        if any(later <= earlier for earlier, later in zip(x, x[1:])):
            raise ParamsError(f"{self.where}: {key}: {abscissa} is not strictly increasing")
        return x, y


def from_dict(data, origin="parameters"):
    return Params(data, origin)


def load(path):
    if not os.path.isfile(path):
        raise ParamsError(f"{path}: missing")
    with open(path) as handle:
        try:
            data = json.load(handle, parse_constant=reject_constant)
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: not JSON ({error})")
    return Params(data, path)


def reject_constant(name):
    raise ParamsError(f"{name} is not a finite number")
