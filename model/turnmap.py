"""Clocked-turn map of the Masvif integrator: turn times, periods and the 64-period count."""

from dataclasses import dataclass

import numpy as np

FIRST_COUNTED = 3     # two periods after wake are discarded
COUNTED = 64          # periods in one conversion
SPAN_LEVEL = 0.75     # the span bench times the period on vint's rising crossings of 0.75 V


@dataclass(frozen=True)
class Turns:
    top: np.ndarray          # decision edges of the top turns, clocks from the first edge
    bottom: np.ndarray       # decision edges of the bottom turns, clocks
    v_top: np.ndarray        # vint where each up ramp stopped, V
    v_bottom: np.ndarray     # vint where each down ramp stopped, V
    span_period: np.ndarray  # first period timed at 0.75 V rising, clocks

    def periods(self):
        """Period n runs from top turn n to top turn n + 1, whole clocks."""
        return np.diff(self.top, axis=-1)

    def conversion(self):
        """Periods 3 to 66 after wake."""
        return self.periods()[..., FIRST_COUNTED - 1:FIRST_COUNTED - 1 + COUNTED]

    def count(self):
        """Clocks between the top turns of periods 3 and 67."""
        first = FIRST_COUNTED - 1
        return self.top[..., first + COUNTED] - self.top[..., first]


@dataclass(frozen=True)
class Design:
    I_u: object                # up current into vint, A (a number or an array), swap state 0
    I_d: object                # down current out of vint, A, swap state 0
    C_eff: object              # capacitance of the whole vint node, F
    vh: float = 1.0            # top threshold, V
    vl_taps: tuple = (0.482, 0.494, 0.506, 0.518)   # bottom threshold of each dither code, V
    dither: tuple = (0, 2, 1, 3)                    # code of each down ramp after wake, repeated
    t_L: float = 2.9e-9        # sampling edge to the running current stopped, s
    D: int = 2                 # dead time, whole clocks from the deciding edge
    T_clk: float = 20e-9       # clock period, s
    t_g: float = 0.2e-9        # dead time's last edge to the next ramp's start, s
    vos_hi: object = 0.0       # top threshold shift (offset plus kick), V
    vos_lo: object = 0.0       # bottom threshold shift (offset plus kick), V
    v_wake: float = 0.5        # vint held in power-down, V
    I_u1: object = None        # up current in swap state 1, A; None: as in state 0
    I_d1: object = None        # down current in swap state 1, A; None: as in state 0
    swap_every: int = 1        # periods between swaps (the design swaps every period)

    def __post_init__(self):
        for name in ("I_u", "I_d", "C_eff", "I_u1", "I_d1"):
            if getattr(self, name) is None:
                continue
            value = np.asarray(getattr(self, name), float)
            if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value <= 0):
                raise ValueError(f"{name} must be positive and finite")
        if not self.T_clk > 0:
            raise ValueError("T_clk must be positive")
        if int(self.D) != self.D or self.D < 1:
            raise ValueError("D must be a whole number of clocks, at least 1")
        if not 0 <= self.t_L < self.D * self.T_clk:
            raise ValueError("t_L must lie between 0 and the dead time")
        if not 0 <= self.t_g < self.T_clk:
            raise ValueError("t_g must lie within one clock")
        if len(self.vl_taps) == 0 or len(self.dither) == 0:
            raise ValueError("vl_taps and dither must not be empty")
        if any(int(code) != code or not 0 <= code < len(self.vl_taps) for code in self.dither):
            raise ValueError("every dither code must index vl_taps")
        if max(self.vl_taps) + abs(np.max(self.vos_lo)) >= self.vh - abs(np.max(self.vos_hi)):
            raise ValueError("every vl tap must lie below vh")
        if int(self.swap_every) != self.swap_every or self.swap_every < 1:
            raise ValueError("swap_every must be a whole number of periods, at least 1")
        if not 0 < self.v_wake < self.vh:
            raise ValueError("v_wake must lie below vh")

    @property
    def s_u(self):
        return np.asarray(self.I_u, float) / np.asarray(self.C_eff, float)

    @property
    def s_d(self):
        return np.asarray(self.I_d, float) / np.asarray(self.C_eff, float)

    def slopes(self, state):
        """Up and down slopes in a swap state, V/s.

        The pairs that make I_u and I_d swap roles once a bottom turn: up ramp n and down ramp n
        run in state n % 2, counted from the wake's up ramp in state 0.
        """
        up = self.I_u1 if state % 2 and self.I_u1 is not None else self.I_u
        down = self.I_d1 if state % 2 and self.I_d1 is not None else self.I_d
        C = np.asarray(self.C_eff, float)
        return np.asarray(up, float) / C, np.asarray(down, float) / C

    def restart_delay(self):
        """Deciding edge to the opposite ramp's start, s.

        The turn register takes q at the first rising edge after the decision, so a latency
        past half a clock costs whole clocks of extra dead time.
        """
        late = max(0, int(np.ceil((self.t_L - self.T_clk / 2) / self.T_clk)))
        return (self.D + late) * self.T_clk + self.t_g


def edge_after(time, period):
    """First sampling edge (at whole clocks) strictly after time."""
    return (np.floor(time / period) + 1) * period


def turns(design, phase=0.0, top_turns=FIRST_COUNTED + COUNTED):
    """Run the map from the wake through the given number of top turns.

    phase: release instant after a sampling edge, in clocks (0 <= phase < 1), a number or an
    array that broadcasts with the design's arrays.
    """
    phase = np.asarray(phase, float)
    if np.any(phase < 0) or np.any(phase >= 1):
        raise ValueError("phase must lie in [0, 1) clocks")
    if top_turns < 2:
        raise ValueError("at least two top turns are needed")

    T = design.T_clk
    states = [design.slopes(0), design.slopes(1)]
    vh = design.vh + np.asarray(design.vos_hi, float)
    vl_shift = np.asarray(design.vos_lo, float)
    restart = design.restart_delay()
    shape = np.broadcast(phase, *states[0], *states[1], vh, vl_shift).shape
    s_u, s_d = states[0]

    # WAKE: up ramp from v_wake at the release instant
    start = np.broadcast_to(phase * T, shape).astype(float)
    v = np.full(shape, design.v_wake, float)
    top, bottom, v_top, v_bottom, rising = [], [], [], [], []
    rising.append(start + (SPAN_LEVEL - v) / s_u)

    for turn in range(top_turns):
        s_u, s_d = states[(turn // design.swap_every) % 2]

        # TOP TURN
        cross = start + (vh - v) / s_u
        edge = edge_after(np.maximum(cross, start), T)
        v = v + s_u * (edge + design.t_L - start)
        top.append(edge)
        v_top.append(v)
        if turn == top_turns - 1:
            break

        # BOTTOM TURN
        vl = design.vl_taps[design.dither[turn % len(design.dither)]] + vl_shift
        start = edge + restart
        cross = start + (v - vl) / s_d
        edge = edge_after(np.maximum(cross, start), T)
        v = v - s_d * (edge + design.t_L - start)
        bottom.append(edge)
        v_bottom.append(v)

        # NEXT UP RAMP, in the other swap state
        start = edge + restart
        s_u = states[((turn + 1) // design.swap_every) % 2][0]
        if turn == 0:
            rising.append(start + (SPAN_LEVEL - v) / s_u)

    stack = lambda values: np.stack(np.broadcast_arrays(*values), axis=-1)
    return Turns(
        top=np.rint(stack(top) / T).astype(np.int64),
        bottom=np.rint(stack(bottom) / T).astype(np.int64),
        v_top=stack(v_top),
        v_bottom=stack(v_bottom),
        span_period=(rising[1] - rising[0]) / T,
    )


def mean_period(design):
    """Period on average over turn phases and the two swap states, s.

    Each turn waits on average half a clock for its edge, which lengthens the ramp before it
    and the ramp after it; the latency t_L lengthens only the ramp after it. A period runs a
    down ramp in one state and an up ramp in the other, so over two periods each state's
    ramps and turns count once.
    """
    T = design.T_clk
    vl = np.mean([design.vl_taps[code] for code in design.dither]) + np.asarray(design.vos_lo)
    window = design.vh + np.asarray(design.vos_hi) - vl
    dead = 2 * design.restart_delay()
    total = 0.0
    for state in (0, 1):
        s_u, s_d = design.slopes(state)
        other_u = design.slopes(state + 1)[0]
        ramps = window * (1 / s_u + 1 / s_d)
        # the top turn's overshoot s_u (wait + t_L) is taken back by the down ramp at s_d; the
        # bottom turn's by the next up ramp, in the other state
        waits = (T / 2) * (2 + s_u / s_d + s_d / other_u)
        latency = design.t_L * (s_u / s_d + s_d / other_u)
        total = total + ramps + dead + waits + latency
    return total / 2
