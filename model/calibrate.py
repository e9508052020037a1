"""Model parameters from block runs, and the clocked-turn map built from them."""

import json
import sys
from pathlib import Path

import numpy as np

from model.choose import CHOSEN
from model.turnmap import Design, turns

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CLOCK = 20e-9
VREF = 1.1
INPUTS = np.round(np.arange(1.3, 1.5 + 1e-9, 0.005), 3)     # the 41-point count
PHASES = 16                                                 # release phases, evenly spread
TAPS = 16
PARAMS_TT = ROOT / "model" / "params_tt.json"

# design values of the constants row
DESIGN_RATIO = 1.0070                   # I_d/I_u: 1:1 pairs and the mirror's fixed branch (ratio bench)
DESIGN_WINDOW = 0.5                     # vh minus the mean tap, V
DESIGN_CEFF = 5.08e-12                  # 5.0 pF of cint plus 80 fF of node, F


# SAMPLING AT A FIXED CLOCK PHASE

def falling_edges(time, clock, high):
    """Falling mid-level crossings of a comparator clock: the sampling instants."""
    edges = measure.crossings(time, clock, 0.5 * high, rising=False)
    if len(edges) < 2:
        raise MeasureError("fewer than two falling clock edges")
    return edges


def sample(time, value, instants):
    """value at each instant, linearly interpolated; every instant must lie inside the run."""
    instants = np.asarray(instants, float)
    if len(instants) == 0:
        raise MeasureError("no sampling instant")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instant outside the run")
    return np.interp(instants, time, value)


def level_time(instants, samples, level, rising=True):
    """First time at which the sampled sequence passes level, interpolated between samples."""
    found = measure.crossings(instants, samples, level, rising=rising)
    if len(found) == 0:
        raise MeasureError(f"the samples never pass {level:.4g}")
    return float(found[0])


def ramp_time(time, vint, instants, start, stop):
    """Time for the ramp sampled at instants to run from level start to level stop."""
    rising = stop > start
    values = sample(time, vint, instants)
    first = level_time(instants, values, start, rising)
    last = level_time(instants, values, stop, rising)
    if last <= first:
        raise MeasureError("ramp reaches its second level first")
    return last - first


def ramp_slope(time, vint, instants, low, high, after=0.0):
    """Slope of vint over the samples that lie between low and high after a given time, V/s."""
    instants = np.asarray(instants, float)
    instants = instants[(instants >= after) & (instants <= time[-1])]
    values = sample(time, vint, instants)
    inside = (values >= low) & (values <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {low} and {high} V")
    index = np.nonzero(inside)[0]
    if np.any(np.diff(index) != 1):
        raise MeasureError("the ramp leaves the band and comes back")
    return float(np.polyfit(instants[inside], values[inside], 1)[0])


def mean_over_clocks(time, value, start, clocks, clock=CLOCK, step=0.05e-9):
    """Mean over whole clocks on a uniform grid, so that the solver's crowded steps weigh nothing."""
    stop = start + clocks * clock
    if clocks < 1 or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the run")
    grid = np.arange(start, stop, step)
    return float(np.mean(np.interp(grid, time, value)))


# CURRENTS

def currents(vin, up, down, inputs=INPUTS):
    """Up and down currents at every model input, from a DC sweep of the input."""
    vin = np.asarray(vin, float)
    up = np.asarray(up, float)
    down = np.asarray(down, float)
    if not (len(vin) == len(up) == len(down)) or len(vin) < 2:
        raise MeasureError("current sweep: vin, up and down differ in length")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("current sweep: vin is not increasing")
    if vin[0] > inputs[0] + 1e-6 or vin[-1] < inputs[-1] - 1e-6:
        raise MeasureError("current sweep does not cover the inputs")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("current sweep: a current is not positive")
    if np.any(np.diff(up) <= 0) or np.any(np.diff(down) <= 0):
        raise MeasureError("current sweep: a current does not rise with vin")
    return np.interp(inputs, vin, up), np.interp(inputs, vin, down)


# TURNS

def decision_edge(instants, decided):
    """Index of the last sampling instant before the comparator's output rose."""
    index = np.nonzero(np.asarray(instants) < decided)[0]
    if len(index) < 2:
        raise MeasureError("no sampling edge before the decision")
    return int(index[-1])


def threshold(time, vint, instants, decided):
    """Threshold bracketed by vint at the deciding edge and at the edge before it."""
    edge = decision_edge(instants, decided)
    values = sample(time, vint, instants[edge - 1:edge + 1])
    return float(values.mean()), float(abs(values[1] - values[0]))


def turn(time, vint, instants, decided, fit=4, hold=(2, 4)):
    """Latency and restart delay of one turn, from the ramp, the held level and the next ramp.

    The ramp before the deciding edge and the next ramp are lines through vint sampled at the
    sampling instants. t_L is the time the ramp would take to reach the held level past the
    deciding edge; the restart delay runs from that edge to where the next ramp leaves the
    held level.
    """
    instants = np.asarray(instants, float)
    edge = decision_edge(instants, decided)
    if edge < fit or edge + hold[1] >= len(instants):
        raise MeasureError("turn too close to the end of the run")
    t_edge = instants[edge]

    before = instants[edge - fit + 1:edge + 1]
    slope, offset = np.polyfit(before, sample(time, vint, before), 1)
    held_at = instants[edge + hold[0]:edge + hold[1] + 1]
    level = float(np.mean(sample(time, vint, held_at)))
    latency = (level - (slope * t_edge + offset)) / slope
    if not 0 < latency < CLOCK:
        raise MeasureError(f"latency of {latency * 1e9:.2f} ns is outside one clock")

    # next ramp: the first samples that leave the held level against the old direction
    later = instants[edge + hold[1]:]
    values = sample(time, vint, later)
    moved = np.nonzero(np.sign(-slope) * (values - level) > 3e-3)[0]
    if len(moved) == 0 or moved[0] + fit > len(later):
        raise MeasureError("the next ramp does not start within the run")
    points = later[moved[0]:moved[0] + fit]
    new_slope, new_offset = np.polyfit(points, sample(time, vint, points), 1)
    if np.sign(new_slope) == np.sign(slope):
        raise MeasureError("the ramp did not turn")
    restart = (level - new_offset) / new_slope - t_edge
    return latency, restart, slope, new_slope


# PARAMETERS AND THE MAP

KEYS = ("corner", "vin", "i_up", "i_dn", "c_up", "c_dn", "vh", "taps", "vhold", "vos_hi", "vos_lo",
        "t_L", "restart", "T_clk", "dither")
SWAPPED = ("i_up1", "i_dn1")    # the currents in swap state 1; i_up and i_dn are state 0's


def check(params):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing)}")
    present = [key for key in SWAPPED if key in params]
    if present and len(present) != len(SWAPPED):
        raise ValueError("model parameters give one swap state's current without the other")
    for key in ("i_up", "i_dn", "vin", *present):
        if len(params[key]) != len(params["vin"]) or len(params["vin"]) < 2:
            raise ValueError(f"{key} must have one value for each vin")
    if len(params["taps"]) != TAPS:
        raise ValueError(f"taps must hold {TAPS} values")


def design(params, vin):
    """turnmap Design at the parameters' corner and the given input(s) (V).

    The down ramp keeps its own capacitance: the map's one C_eff is the up ramp's, so I_d is
    scaled by C_up/C_dn. Parameters with i_up1 and i_dn1 give the map the swap state 1 currents.
    """
    check(params)
    vin = np.asarray(vin, float)
    grid = np.asarray(params["vin"], float)
    if vin.min() < grid[0] - 1e-9 or vin.max() > grid[-1] + 1e-9:
        raise ValueError(f"vin outside {grid[0]} to {grid[-1]} V")
    up = np.interp(vin, grid, params["i_up"])
    down = np.interp(vin, grid, params["i_dn"]) * params["c_up"] / params["c_dn"]
    swapped = {}
    if "i_up1" in params:
        swapped = {"I_u1": np.interp(vin, grid, params["i_up1"]),
                   "I_d1": np.interp(vin, grid, params["i_dn1"]) * params["c_up"] / params["c_dn"]}
    clock = params["T_clk"]
    dead = int(np.floor(params["restart"] / clock))
    return Design(I_u=up, I_d=down, C_eff=params["c_up"], vh=params["vh"], vl_taps=tuple(params["taps"]),
                  dither=tuple(params["dither"]), t_L=params["t_L"], D=dead, T_clk=clock,
                  t_g=params["restart"] - dead * clock, vos_hi=params["vos_hi"], vos_lo=params["vos_lo"],
                  v_wake=params["vhold"], **swapped)


def load(path=PARAMS_TT):
    """Parameters of a committed generated file (model/params_tt.json by default)."""
    with open(path) as handle:
        params = json.load(handle)
    check(params)
    return params


def phases(count=PHASES):
    return (np.arange(count) + 0.5) / count


def counts(params, count=PHASES):
    """64-period counts over the 41 inputs, one row a release phase."""
    return turns(design(params, INPUTS[None, :]), phases(count)[:, None]).count()


def min_step(code):
    """Smallest step of the count between neighbouring inputs, worst row.

    The count falls as vin rises, so a step is the count at one input less the count at the next.
    """
    code = np.atleast_2d(np.asarray(code))
    if code.shape[-1] < 2:
        raise ValueError("a step needs two inputs")
    return int(np.min(code[:, :-1] - code[:, 1:]))


def residue_rms(code, inputs=INPUTS):
    """rms of the count less its second-order fit in 1/(vin - vref), over every row."""
    code = np.atleast_2d(np.asarray(code, float))
    x = 1 / (np.asarray(inputs) - VREF)
    residue = [row - np.polyval(np.polyfit(x, row, 2), x) for row in code]
    return float(np.sqrt(np.mean(np.square(residue))))


def code_inl_pct(code, inputs=INPUTS, clock=CLOCK):
    """Worst row's largest deviation of 64 fclk / count from its best-fit line, % of span."""
    code = np.atleast_2d(np.asarray(code, float))
    if np.any(code <= 0):
        raise ValueError("counts must be positive")
    frequency = 64 / (code * clock)
    return max(measure.line_error_pct(inputs, row) for row in frequency)


def model_ramp_time(params, vin, start, stop):
    """Up-ramp time from start to stop at vin on the model: C_eff dV / I_u."""
    up = np.interp(vin, params["vin"], params["i_up"])
    return params["c_up"] * (stop - start) / up


def dither():
    return list(CHOSEN.dither)


# NOISE

def read_value(path):
    """The one value of an ngspice wrdata file written at an operating point."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(fields) != 2:
        raise MeasureError(f"{path}: {len(fields)} fields, 2 expected")
    try:
        value = float(fields[1])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: non-finite value")
    return value

def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 2 or len(frequency) != len(density) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum: frequency is not increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise spectrum: negative or non-finite density")
    return frequency, density


def charge_noise(frequency, density, duration):
    """rms charge that a current noise density (A/sqrt(Hz), one-sided) adds over an integration time."""
    frequency, density = check_spectrum(frequency, density)
    window = (np.sin(np.pi * frequency * duration) / (np.pi * frequency)) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * window, frequency)))


def band_noise(frequency, density, bandwidth):
    """rms of a noise density up to a bandwidth, the density held flat below the first point."""
    frequency, density = check_spectrum(frequency, density)
    if bandwidth <= frequency[0] or bandwidth > frequency[-1]:
        raise MeasureError("noise bandwidth outside the spectrum")
    inside = frequency <= bandwidth
    grid = np.concatenate([[0.0], frequency[inside], [bandwidth]])
    values = np.concatenate([[density[0]], density[inside], [np.interp(bandwidth, frequency, density)]])
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


def thermal_ratio(density, resistance, temperature_c):
    """Resistor noise density against 4kTR."""
    expected = np.sqrt(4 * 1.380649e-23 * (temperature_c + 273.15) * resistance)
    return float(density / expected)
