"""Choice of the mirror ratios, dead time and dither on the clocked-turn map."""

import sys
from dataclasses import dataclass, replace

import numpy as np

from model.turnmap import Design, turns

CLOCK = 20e-9
VREF = 1.1
INPUTS = np.round(np.arange(1.3, 1.5 + 1e-9, 0.005), 3)    # the 41-point count
PHASES = 16                                                # release phases, evenly spread
WINDOW = (25, 50)                                          # whole clocks at tt
SPAN_MIN = 0.5                                             # MHz at every corner
SAMPLES = 30                                               # fixed-seed mismatch samples
SEED = 1

# BLOCK FIGURES
# Schematic, landed cells (I_u = 9/8 I_R, I_d = 10/7 I_R, D = 2), one run per corner:
#   lin:     signoff sim signoff/masvif.toml lin --corner C        (currents at vint 0.75 V)
#   offset:  signoff sim signoff/masvif.toml offset --corner C     (30 samples; tl_ns worst)
#   rslatch: signoff sim signoff/masvif.toml rslatch --corner C    (t_up_off_ns, d_from_edge_clk, t_clk_ns)
#   cmp:     signoff sim signoff/masvif.toml cmp --corner C        (threshold shift in place)
#   ceff:    python3 model/ceff.py C                               (held current over ramp slope)
LANDED_UP = 9 / 8
LANDED_DOWN = 10 / 7


@dataclass(frozen=True)
class Corner:
    i_up13_ua: float
    i_up15_ua: float
    i_dn13_ua: float
    i_dn15_ua: float
    tl_ns: float            # comparator decision, 5 mV overdrive
    t_up_off_ns: float      # latch input to the up switch off
    d_from_edge_clk: float  # deciding clk_h edge to the opposite ramp's start
    t_clk_ns: float         # clk_h to the comparator clock
    c_up_pf: float
    c_dn_pf: float
    vth_hi_mv: float
    vth_lo_mv: float
    vos_hi_mv: float        # offset sigma, 30 samples
    vos_lo_mv: float

    def currents(self, vin):
        """Landed up and down currents at vin, A (straight lines through the lin bench's ends)."""
        x = (np.asarray(vin, float) - 1.3) / 0.2
        up = self.i_up13_ua + (self.i_up15_ua - self.i_up13_ua) * x
        down = self.i_dn13_ua + (self.i_dn15_ua - self.i_dn13_ua) * x
        return up * 1e-6, down * 1e-6

    @property
    def t_L(self):
        return (self.tl_ns + self.t_up_off_ns) * 1e-9

    @property
    def t_g(self):
        return (self.d_from_edge_clk - 2) * CLOCK - self.t_clk_ns * 1e-9


CORNERS = {
    "tt": Corner(5.6165, 11.230, 7.1332, 14.259, 2.3286, 0.5913, 2.0462, 0.7080,
                 5.0788, 5.1020, 0.981, 4.625, 3.97, 4.90),
    "slow": Corner(5.1560, 10.311, 6.5462, 13.082, 2.4936, 0.6629, 2.0499, 0.7956,
                   5.5887, 5.6151, 0.861, 3.096, 3.61, 4.28),
    "fast": Corner(6.1714, 12.336, 7.8394, 15.667, 2.3119, 0.5389, 2.0437, 0.6484,
                   4.5686, 4.5700, 1.247, 6.301, 4.43, 5.67),
}


# DITHER SEQUENCES

def lfsr7(start=0, bits=(0, 1, 2, 3), length=127):
    """Codes from a 7-bit Fibonacci LFSR, x^7 + x^6 + 1, XNOR feedback.

    The state shifts left and takes XNOR(bit 6, bit 5) into bit 0, so all-zero is a legal
    reset state and all-ones is the one that sticks. Code bit i is state bit bits[i].
    """
    if start == 0x7F:
        raise ValueError("all-ones is the stuck state of an XNOR LFSR")
    codes, state = [], start
    for _ in range(length):
        codes.append(sum(((state >> bit) & 1) << i for i, bit in enumerate(bits)))
        feedback = 1 - (((state >> 6) ^ (state >> 5)) & 1)
        state = ((state << 1) | feedback) & 0x7F
    return tuple(codes)


def bit_reversed(levels):
    """A count taken bit-reversed, as in the landed pulsegen."""
    width = int(np.log2(levels))
    return tuple(int(format(k, f"0{width}b")[::-1], 2) for k in range(levels))


def taps(levels, step_mv, centre=0.5):
    """Evenly spaced taps centred on 0.5 V, lowest first."""
    offsets = (np.arange(levels) - (levels - 1) / 2) * step_mv * 1e-3
    return tuple(float(v) for v in np.round(centre + offsets, 6))


@dataclass(frozen=True)
class Candidate:
    name: str
    up: tuple           # fingers of the up output, fingers of MP0
    down: tuple         # fingers of the down output, fingers of the mirror input
    D: int
    levels: int
    step_mv: float
    dither: tuple
    idea: str = ""

    @property
    def K_u(self):
        return self.up[0] / self.up[1]

    @property
    def K_d(self):
        return self.down[0] / self.down[1]

    def design(self, corner, vin, vos_hi=0.0, vos_lo=0.0, vin_offset=0.0, up_error=0.0,
               down_error=0.0):
        """Design at one corner; vin and the mismatch terms may be arrays that broadcast."""
        up, down = corner.currents(np.asarray(vin) + vin_offset)
        up = up * self.K_u / LANDED_UP * (1 + up_error)
        # one C_eff (the up ramp's); the down ramp's own C is folded into I_d
        down = down * self.K_d / LANDED_DOWN * (1 + down_error) * corner.c_up_pf / corner.c_dn_pf
        return Design(I_u=up, I_d=down, C_eff=corner.c_up_pf * 1e-12, vl_taps=taps(self.levels, self.step_mv),
                      dither=self.dither, t_L=corner.t_L, D=self.D, T_clk=CLOCK, t_g=corner.t_g,
                      vos_hi=corner.vth_hi_mv * 1e-3 + vos_hi, vos_lo=corner.vth_lo_mv * 1e-3 + vos_lo)


def phases(count=PHASES):
    return (np.arange(count) + 0.5) / count


# FIGURES

def window(candidate, count=PHASES):
    """(a) shortest and longest of periods 3 to 66 at tt, 1.3 and 1.5 V, over release phases."""
    vin = np.array([1.3, 1.5])
    result = turns(candidate.design(CORNERS["tt"], vin[None, :]), phases(count)[:, None])
    periods = result.conversion()
    return {"n13": (int(periods[:, 0].min()), int(periods[:, 0].max())),
            "n15": (int(periods[:, 1].min()), int(periods[:, 1].max()))}


def early_window(candidate, count=PHASES):
    """Shortest and longest of periods 3 to 10 at tt, as the periods bench reads them."""
    vin = np.array([1.3, 1.5])
    result = turns(candidate.design(CORNERS["tt"], vin[None, :]), phases(count)[:, None], top_turns=11)
    periods = result.periods()[..., 2:10]
    return {"n13": (int(periods[:, 0].min()), int(periods[:, 0].max())),
            "n15": (int(periods[:, 1].min()), int(periods[:, 1].max()))}


def span(candidate, corner="slow", count=64):
    """(b) f(1.5 V) - f(1.3 V) from one period each started at 0.5 V, worst phase, MHz."""
    vin = np.array([1.3, 1.5])
    result = turns(candidate.design(CORNERS[corner], vin[None, :]), phases(count)[:, None], top_turns=3)
    frequency = 1e-6 / (result.span_period * CLOCK)
    return float(np.min(frequency[:, 1] - frequency[:, 0]))


def counts(candidate, corner, count=PHASES, scale=1.0):
    """64-period counts over the 41 inputs, one row a release phase."""
    design = candidate.design(CORNERS[corner], INPUTS[None, :])
    if scale != 1.0:
        design = replace(design, I_u=design.I_u * scale, I_d=design.I_d * scale)
    return turns(design, phases(count)[:, None]).count()


def smooth_fit(code):
    """Count minus its fit in 1/(vin - vref), second order, for each phase."""
    x = 1 / (INPUTS - VREF)
    residue = np.empty(code.shape, float)
    for row, values in enumerate(code):
        residue[row] = values - np.polyval(np.polyfit(x, values, 2), x)
    return residue


def steps(candidate, corner, count=PHASES, scale=1.0):
    """(c) smallest step (worst phase), residue rms, and the mean step at the 1.5 V end."""
    code = counts(candidate, corner, count, scale)
    step = code[:, :-1] - code[:, 1:]
    residue = smooth_fit(code)
    ideal = code - residue
    return {"min_step": int(step.min()),
            "flat": float(np.mean(np.sum(step < 1, axis=1))),
            "rms": float(np.sqrt(np.mean(residue ** 2))),
            "neighbour_rms": float(np.sqrt(np.mean(np.diff(residue, axis=1) ** 2))),
            "end_step": float(np.mean(ideal[:, -2] - ideal[:, -1]))}


def mismatch(candidate, vi_sigma_mv, samples=SAMPLES, count=8, seed=SEED):
    """(d) fraction of samples whose periods 3 to 66 at tt stay inside the window."""
    corner = CORNERS["tt"]
    draw = np.random.default_rng(seed).standard_normal((5, samples))
    vin = np.array([1.3, 1.5])
    design = candidate.design(
        corner, vin[None, None, :],
        vos_hi=(draw[0] * corner.vos_hi_mv * 1e-3)[:, None, None],
        vos_lo=(draw[1] * corner.vos_lo_mv * 1e-3)[:, None, None],
        vin_offset=(draw[2] * vi_sigma_mv * 1e-3)[:, None, None],
        up_error=(draw[3] * 0.005)[:, None, None],
        down_error=(draw[4] * 0.005)[:, None, None])
    periods = turns(design, phases(count)[None, :, None]).conversion()
    inside = np.all((periods >= WINDOW[0]) & (periods <= WINDOW[1]), axis=(1, 2, 3))
    return float(np.mean(inside))


def vi_offset_room(candidate, count=PHASES):
    """vi offsets (mV at the input, lowest and highest) that keep every period inside."""
    vin = np.array([1.3, 1.5])
    offsets = np.arange(-60, 60.5, 0.5)
    design = candidate.design(CORNERS["tt"], vin[None, None, :], vin_offset=offsets[:, None, None] * 1e-3)
    periods = turns(design, phases(count)[None, :, None]).conversion()
    inside = np.all((periods >= WINDOW[0]) & (periods <= WINDOW[1]), axis=(1, 2, 3))
    if not inside[offsets == 0].all():
        return (float("nan"), float("nan"))
    zero = int(np.nonzero(offsets == 0)[0][0])
    low = zero
    while low > 0 and inside[low - 1]:
        low -= 1
    high = zero
    while high < len(offsets) - 1 and inside[high + 1]:
        high += 1
    return (float(offsets[low]), float(offsets[high]))


def stress(candidate, count=PHASES):
    """Fraction of corner, current-scale and slope-ratio cases whose count is monotonic.

    Each case scales both currents (0.95 to 1.05) and the down current alone (-1.5 to +1.5 %),
    as a calibration error or the mirrors' mismatch would, over the release phases.
    """
    good = total = 0
    for corner in CORNERS:
        for scale in (0.95, 0.97, 0.99, 1.0, 1.01, 1.03, 1.05):
            for error in (-0.015, -0.01, -0.005, 0.0, 0.005, 0.01, 0.015):
                design = candidate.design(CORNERS[corner], INPUTS[None, :], down_error=error)
                design = replace(design, I_u=design.I_u * scale, I_d=design.I_d * scale)
                code = turns(design, phases(count)[:, None]).count()
                good += int(np.min(code[:, :-1] - code[:, 1:]) >= 1)
                total += 1
    return good / total


def ends_early(candidate):
    """Both end taps among the down ramps of periods 3 to 10."""
    early = {candidate.dither[k % len(candidate.dither)] for k in range(2, 10)}
    return 0 in early and candidate.levels - 1 in early


def figures(candidate, count=PHASES):
    result = {"window": window(candidate, count), "early": early_window(candidate, count),
              "span": span(candidate, "slow"),
              "vi5": mismatch(candidate, 5.0), "vi13": mismatch(candidate, 13.0),
              "room": vi_offset_room(candidate, count), "ends": ends_early(candidate),
              "stress": stress(candidate, count)}
    for corner in CORNERS:
        result[corner] = steps(candidate, corner, count)
    return result


def meets(result):
    inside = all(WINDOW[0] <= low and high <= WINDOW[1] for low, high in result["early"].values())
    return inside and result["span"] >= SPAN_MIN and all(result[c]["min_step"] >= 1 for c in CORNERS)


# CANDIDATES
# Every candidate tried, in order, with the idea behind it; doc/turn-map.md tabulates them.

def lfsr_dither(start, bits):
    return lfsr7(start, bits)


CANDIDATES = [
    Candidate("landed", (9, 8), (10, 7), 2, 4, 12.0, bit_reversed(4),
              "first cut: four taps, bit-reversed 2-bit count"),
    Candidate("review-16", (9, 8), (10, 7), 2, 16, 8.0, lfsr_dither(0, (0, 1, 2, 3)),
              "landed ratios, 16 levels over 120 mV, LFSR bits 0-3 from reset"),
    Candidate("review-16-D3", (8, 8), (10, 7), 3, 16, 8.0, lfsr_dither(0, (0, 1, 2, 3)),
              "as review-16, less up gain and D = 3 to centre the window"),
    Candidate("r1.27-small", (9, 8), (10, 7), 2, 16, 3.0, lfsr_dither(80, (1, 3, 5, 0)),
              "landed ratios, small dither (45 mV)"),
    Candidate("r1.0-none", (13, 8), (18, 11), 5, 1, 0.0, (0,),
              "slopes 0.7 % apart, no dither: the drift alone"),
    Candidate("r0.97", (11, 8), (8, 6), 3, 16, 3.0, lfsr_dither(80, (1, 3, 5, 0)),
              "down slope 3 % below the up slope, 45 mV dither"),
    Candidate("r0.985-90", (13, 8), (16, 10), 5, 16, 6.0, lfsr_dither(12, (6, 4, 2, 0)),
              "down slope 1.5 % below, 90 mV dither"),
    Candidate("r1.007-D5", (13, 8), (18, 11), 5, 16, 3.0, lfsr_dither(80, (1, 3, 5, 0)),
              "slopes 0.7 % apart, 45 mV dither, D = 5"),
    Candidate("r1.007-D4", (11, 8), (18, 13), 4, 16, 3.0, lfsr_dither(80, (1, 3, 5, 0)),
              "as r1.007-D5 with 2 clocks less of overhead and longer ramps"),
    Candidate("r1.007-32", (11, 8), (18, 13), 4, 32, 1.5, lfsr_dither(80, (1, 3, 5, 0, 2)),
              "as r1.007-D4, 32 levels 1.5 mV apart"),
    Candidate("r1.007-vdc", (11, 8), (18, 13), 4, 16, 3.0, bit_reversed(16),
              "as r1.007-D4, a bit-reversed 4-bit count (repeats every 16)"),
    Candidate("r1.007-adj", (11, 8), (18, 13), 4, 16, 3.0, lfsr_dither(40, (0, 1, 2, 3)),
              "as r1.007-D4, four adjacent LFSR bits"),
    Candidate("r0.992-D3", (11, 8), (15, 11), 3, 16, 3.0, lfsr_dither(0, (2, 3, 4, 5)),
              "the grid's best at 8 phases (python3 -m model.choose --sweep)"),
    Candidate("r1.007-D5-32", (13, 8), (18, 11), 5, 32, 1.5, lfsr_dither(80, (1, 3, 5, 0, 2)),
              "as r1.007-D5, 32 levels 1.5 mV apart"),
    Candidate("r1.007-D5-2mV", (13, 8), (18, 11), 5, 16, 2.0, lfsr_dither(80, (1, 3, 5, 0)),
              "as r1.007-D5, 30 mV dither"),
    Candidate("r1.007-D5-4mV", (13, 8), (18, 11), 5, 16, 4.0, lfsr_dither(80, (1, 3, 5, 0)),
              "as r1.007-D5, 60 mV dither"),
    Candidate("chosen", (13, 8), (18, 11), 5, 16, 3.0, lfsr_dither(0, (2, 3, 4, 5)),
              "as r1.007-D5, LFSR from its all-zero reset, code = state bits 2 to 5"),
]
CHOSEN = CANDIDATES[-1]


def room(limits):
    if np.isnan(limits[0]):
        return "window missed"
    return f"{limits[0]:g} to {limits[1]:g}"


def row(candidate, result):
    w = result["window"]
    cells = [candidate.name, f"{candidate.up[0]}/{candidate.up[1]}", f"{candidate.down[0]}/{candidate.down[1]}",
             f"{candidate.down[0] * candidate.up[1] / (candidate.down[1] * candidate.up[0]):.3f}",
             str(candidate.D), f"{candidate.levels} x {candidate.step_mv:g}",
             f"{w['n13'][0]}-{w['n13'][1]}", f"{w['n15'][0]}-{w['n15'][1]}", f"{result['span']:.3f}"]
    cells += [f"{result[c]['min_step']} / {result[c]['rms']:.1f}" for c in CORNERS]
    cells += [f"{result['vi5']:.2f}", f"{result['vi13']:.2f}",
              room(result["room"]), "yes" if result["ends"] else "no",
              f"{result['stress']:.2f}", "yes" if meets(result) else "no"]
    return "| " + " | ".join(cells) + " |"


HEADER = ("| candidate | up | down | r | D | dither (levels x mV) | (a) 1.3 V | (a) 1.5 V | (b) span slow MHz "
          "| (c) tt step / rms | (c) slow | (c) fast | (d) 5 mV | (d) 13 mV | vi offset room mV | ends in 3-10 "
          "| stress | locked rows |")


def detail(candidate):
    """The chosen design's figures, corner by corner."""
    result = figures(candidate)
    print(HEADER)
    print("|" + "---|" * (HEADER.count("|") - 1))
    print(row(candidate, result))
    print()
    early = early_window(candidate, 64)
    print(f"periods 3 to 10 at tt, 64 phases: 1.3 V {early['n13'][0]}-{early['n13'][1]}, "
          f"1.5 V {early['n15'][0]}-{early['n15'][1]} clocks")
    print(f"vi offset that keeps every period inside 25 to 50: {room(result['room'])} mV")
    print("span at the worst of 64 phases: " + ", ".join(f"{corner} {span(candidate, corner):.3f} MHz" for corner in CORNERS))
    print()
    print("| corner | min step, 16 phases | min step, 64 phases | flat or backward steps a sweep | residue rms "
          "| neighbour residue rms | smooth step at 1.5 V | vint range V |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        coarse = result[corner]
        fine = steps(candidate, corner, 64)
        ends = turns(candidate.design(CORNERS[corner], INPUTS[None, :]), phases(16)[:, None])
        low, high = float(ends.v_bottom.min()), float(ends.v_top.max())
        print(f"| {corner} | {coarse['min_step']} | {fine['min_step']} | {fine['flat']:.2f} | {fine['rms']:.1f} "
              f"| {fine['neighbour_rms']:.1f} | {fine['end_step']:.1f} | {low:.3f} to {high:.3f} |")
    print()
    levels = taps(candidate.levels, candidate.step_mv)
    print("taps, code 0 first (V): " + " ".join(f"{v:.4f}" for v in levels))
    print("codes of down ramps 1 to 12 after wake: " + " ".join(str(c) for c in candidate.dither[:12]))


def sweep():
    """Mirror ratios, D and dither range on a grid; how many meet the locked rows, by slope ratio."""
    bands = {"r < 0.9": (0, 0.9), "0.9 to 1.1": (0.9, 1.1), "r > 1.1": (1.1, 9)}
    tally = {name: [0, 0, 0, None] for name in bands}
    for up in range(9, 16):
        for inputs in (6, 7, 8, 10, 11):
            for down in range(inputs, 2 * inputs + 1):
                ratio = (down / inputs) / (up / 8)
                if not 0.6 < ratio < 1.8 or abs(ratio - 1) < 0.003:
                    continue
                band = next(name for name, (low, high) in bands.items() if low <= ratio < high)
                for D in (2, 3, 4, 5, 6):
                    for span_mv in (0, 45, 90, 120):
                        candidate = Candidate("sweep", (up, 8), (down, inputs), D, 16 if span_mv else 1,
                                              span_mv / 15, lfsr_dither(0, (2, 3, 4, 5)) if span_mv else (0,))
                        tally[band][0] += 1
                        w = window(candidate, 8)
                        if w["n13"][1] > WINDOW[1] or w["n15"][0] < WINDOW[0] or span(candidate) < SPAN_MIN:
                            continue
                        tally[band][1] += 1
                        worst = min(steps(candidate, corner, 8)["min_step"] for corner in CORNERS)
                        tally[band][2] += worst >= 1
                        if tally[band][3] is None or worst > tally[band][3][0]:
                            tally[band][3] = (worst, candidate.up, candidate.down, D, span_mv)
    print("| slope ratio r | designs | inside the window, span met | also monotonic at 8 phases | best (min step, up, down, D, dither mV) |")
    print("|---|---|---|---|---|")
    for name, (total, inside, monotonic, best) in tally.items():
        print(f"| {name} | {total} | {inside} | {monotonic} | {best} |")


def main(argv):
    if "--sweep" in argv:
        sweep()
        return
    if "--all" not in argv:
        detail(CHOSEN)
        return
    print(HEADER)
    print("|" + "---|" * (HEADER.count("|") - 1))
    for candidate in CANDIDATES:
        print(row(candidate, figures(candidate)))


if __name__ == "__main__":
    main(sys.argv[1:])
