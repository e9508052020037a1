import numpy as np
import pytest

from model.turnmap import Design, mean_period, turns

C = 5e-12
DV = 0.5


def design(**changes):
    values = dict(I_u=10e-6, I_d=10e-6, C_eff=C, vl_taps=(0.5,), dither=(0,), t_L=0.0, D=2,
                  T_clk=20e-9, t_g=0.0)
    values.update(changes)
    return Design(**values)


def test_continuous_limit_is_the_ramp_equation():
    # 1 ps clock: the turn register takes q 2000 clocks after the decision, so each dead time
    # is (3000 + 2000) T, and the latency runs the current t_L past each turn
    T = 1e-12
    d = design(I_u=8e-6, I_d=13e-6, T_clk=T, D=3000, t_L=2e-9, vl_taps=(0.45, 0.55), dither=(0, 1))
    result = turns(d, phase=0.3)
    mean = np.mean(result.conversion()) * T
    r = 13 / 8
    expected = C * DV * (1 / 8e-6 + 1 / 13e-6) + 2 * 5000 * T + 2e-9 * (r + 1 / r)
    assert mean == pytest.approx(expected, abs=5 * T)
    assert mean_period(d) == pytest.approx(expected, abs=5 * T)


def test_up_and_down_ramps_take_their_own_currents():
    # 1 pF, 0.5 V: 100 ns up at 5 uA, 25 ns down at 20 uA; a swap or a factor of 2 moves both
    T = 1e-12
    d = design(I_u=5e-6, I_d=20e-6, C_eff=1e-12, T_clk=T, D=1)
    result = turns(d, phase=0.0, top_turns=6)
    down = (result.bottom[2] - result.top[2]) * T
    up = (result.top[3] - result.bottom[2]) * T
    assert down == pytest.approx(25e-9, abs=8 * T)
    assert up == pytest.approx(100e-9, abs=8 * T)


def test_overshoot_follows_the_wait_and_latency():
    # up slope 2 mV/ns; the 1.0 V crossing at 250 ns is an edge, so the wait is 0 and the
    # top sits 2 ns of latency above vh
    d = design(I_u=10e-6, C_eff=C, t_L=2e-9, T_clk=10e-9, D=1)
    result = turns(d, phase=0.0, top_turns=2)
    assert result.top[0] == 26
    assert result.v_top[0] == pytest.approx(1.0 + 2e-3 * (10 + 2), abs=1e-6)


def test_locked_staircase_with_equal_slopes_and_no_dither():
    # equal slopes, one tap: every period repeats, so the count moves in steps of 64 periods
    inputs = np.linspace(1.3, 1.5, 41)
    current = (inputs - 1.1) / 40e3
    d = design(I_u=current, I_d=current, t_L=2.5e-9, t_g=0.2e-9)
    result = turns(d, phase=0.4)
    periods = result.conversion()
    assert np.all(periods == periods[:, :1])
    count = result.count()
    assert np.all(count % 64 == 0)
    assert np.all(np.diff(count) <= 0)
    assert len(np.unique(count)) < 20


def test_count_spans_periods_three_to_sixty_six():
    result = turns(design(I_u=7e-6, I_d=9e-6, vl_taps=(0.49, 0.51), dither=(0, 1)), phase=0.7)
    assert result.count() == np.sum(result.conversion())
    assert result.conversion().shape[-1] == 64
    assert result.top.shape[-1] == 67


def test_span_period_is_a_whole_period_from_the_wake():
    T = 1e-12
    d = design(I_u=10e-6, I_d=20e-6, T_clk=T, D=1)
    result = turns(d, phase=0.0, top_turns=3)
    expected = C * DV * (1 / 10e-6 + 1 / 20e-6) + 2 * T
    assert result.span_period * T == pytest.approx(expected, abs=4 * T)


def test_dither_code_sets_each_bottom_turn():
    d = design(I_u=10e-6, I_d=10e-6, vl_taps=(0.4, 0.6), dither=(1, 0, 0), T_clk=1e-12, D=1)
    result = turns(d, phase=0.0, top_turns=5)
    assert result.v_bottom[:4] == pytest.approx([0.6, 0.4, 0.4, 0.6], abs=1e-3)


def test_swap_states_alternate_from_the_wake():
    # 1 pF, 0.5 V: state 0 runs 100 ns up and 25 ns down, state 1 50 ns up and 100 ns down;
    # up ramp n and down ramp n run in state n % 2
    T = 1e-12
    d = design(I_u=5e-6, I_d=20e-6, I_u1=10e-6, I_d1=5e-6, C_eff=1e-12, T_clk=T, D=1)
    result = turns(d, phase=0.0, top_turns=6)
    for n in (1, 2, 3, 4):
        down = (result.bottom[n] - result.top[n]) * T
        up = (result.top[n + 1] - result.bottom[n]) * T
        assert down == pytest.approx([25e-9, 100e-9][n % 2], abs=8 * T)
        assert up == pytest.approx([100e-9, 50e-9][(n + 1) % 2], abs=8 * T)


def test_mismatch_that_alternates_cancels_over_two_periods():
    # a ratio of 1.007 on average: +3 % in state 0, -1.6 % in state 1; the mean period is that
    # of the unswapped 1.007 within the second-order term of the spread
    T = 1e-12
    common = dict(C_eff=1e-12, T_clk=T, D=1)
    plain = design(I_u=10e-6, I_d=10.07e-6, **common)
    chopped = design(I_u=10e-6 / 1.0115, I_d=10.07e-6 * 1.0115, I_u1=10e-6 * 1.0115,
                     I_d1=10.07e-6 / 1.0115, **common)
    a = np.mean(turns(plain, phase=0.3).conversion()) * T
    b = np.mean(turns(chopped, phase=0.3).conversion()) * T
    assert b == pytest.approx(a, rel=3e-4)
    assert mean_period(chopped) == pytest.approx(b, rel=1e-4)


@pytest.mark.parametrize("changes", [
    dict(I_u=-5e-6),
    dict(I_u1=0.0),
    dict(I_d1=np.array([1e-6, float("inf")])),
    dict(I_d=np.array([1e-6, 0.0])),
    dict(C_eff=float("nan")),
    dict(dither=()),
    dict(vl_taps=()),
    dict(dither=(0, 1)),
    dict(D=0),
    dict(D=2.5),
    dict(T_clk=0.0),
    dict(t_L=50e-9),
    dict(vl_taps=(1.1,)),
])
def test_garbled_design_is_refused(changes):
    with pytest.raises(ValueError):
        design(**changes)


def test_phase_outside_one_clock_is_refused():
    with pytest.raises(ValueError):
        turns(design(), phase=1.0)
    with pytest.raises(ValueError):
        turns(design(), phase=-0.1)
