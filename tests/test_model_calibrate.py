import numpy as np
import pytest

from model import calibrate
from model.calibrate import CLOCK, MeasureError

STEP = 0.05e-9


def ramp_with_kick(slope, start=0.5, stop_time=400e-9, kick=5e-3):
    """A ramp that the clocked comparator kicks up in each evaluate half, from 1 ns after its edge."""
    time = np.arange(0, stop_time, STEP)
    evaluating = (((time - 10e-9) % CLOCK) > 1e-9) & (((time - 10e-9) % CLOCK) < CLOCK / 2)
    vint = start + slope * time + np.where(evaluating & (time >= 10e-9), kick, 0.0)
    edges = 10e-9 + CLOCK * np.arange(int((stop_time - 10e-9) / CLOCK))
    return time, vint, edges


# FIXED-PHASE SAMPLING

def test_ramp_time_ignores_the_kick():
    time, vint, edges = ramp_with_kick(2.4e6)
    assert calibrate.ramp_time(time, vint, edges, 0.6, 0.9) == pytest.approx(0.3 / 2.4e6, rel=1e-4)


def test_ramp_time_catches_a_factor_of_two():
    time, vint, edges = ramp_with_kick(4.8e6)
    assert calibrate.ramp_time(time, vint, edges, 0.6, 0.9) == pytest.approx(0.3 / 4.8e6, rel=1e-4)


def test_ramp_time_of_a_falling_ramp():
    time, vint, edges = ramp_with_kick(-2.4e6, start=1.0)
    assert calibrate.ramp_time(time, vint, edges, 0.9, 0.6) == pytest.approx(0.3 / 2.4e6, rel=1e-4)


def test_ramp_slope_keeps_its_sign():
    time, vint, edges = ramp_with_kick(-2.4e6, start=1.0)
    assert calibrate.ramp_slope(time, vint, edges, 0.6, 0.9) == pytest.approx(-2.4e6, rel=1e-6)


def test_ramp_that_never_reaches_its_level_fails():
    time, vint, edges = ramp_with_kick(0.5e6)
    with pytest.raises(MeasureError):
        calibrate.ramp_time(time, vint, edges, 0.6, 0.9)


def test_sampling_outside_the_run_fails():
    time, vint, _ = ramp_with_kick(2.4e6)
    with pytest.raises(MeasureError):
        calibrate.sample(time, vint, [time[-1] + 1e-9])


def test_falling_edges_of_a_clock():
    time = np.arange(0, 100e-9, STEP)
    clock = np.where(((time - 10e-9) % CLOCK < CLOCK / 2) & (time >= 10e-9), 0.0, 3.3)
    edges = calibrate.falling_edges(time, clock, 3.3)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, CLOCK), abs=0.1e-9)
    assert edges[0] == pytest.approx(10e-9, abs=0.1e-9)


def test_mean_over_clocks_outside_the_run_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(MeasureError):
        calibrate.mean_over_clocks(time, time, 50e-9, 4)


# TURNS

def turning_ramp(slope=2.4e6, back=-2.5e6, edge=15, latency=3.5e-9, restart=103e-9):
    """Up ramp, held level from the deciding edge plus latency, next ramp after the restart delay."""
    edges = 10e-9 + CLOCK * np.arange(40)
    time = np.arange(0, edges[-1] + 5e-9, STEP)
    t_edge = edges[edge]
    level = 0.6 + slope * (t_edge + latency)
    vint = np.where(time < t_edge + latency, 0.6 + slope * time, level)
    vint = np.where(time > t_edge + restart, level + back * (time - t_edge - restart), vint)
    return time, vint, edges, t_edge


def test_turn_gives_latency_and_restart():
    time, vint, edges, t_edge = turning_ramp()
    latency, restart, slope, new_slope = calibrate.turn(time, vint, edges, t_edge + 2e-9)
    assert latency == pytest.approx(3.5e-9, abs=1e-12)
    assert restart == pytest.approx(103e-9, abs=1e-12)
    assert slope == pytest.approx(2.4e6)
    assert new_slope == pytest.approx(-2.5e6)


def test_bottom_turn_gives_latency_and_restart():
    time, vint, edges, t_edge = turning_ramp(slope=-2.4e6, back=2.5e6, latency=4.0e-9, restart=105e-9)
    latency, restart, _, _ = calibrate.turn(time, vint, edges, t_edge + 2e-9)
    assert latency == pytest.approx(4.0e-9, abs=1e-12)
    assert restart == pytest.approx(105e-9, abs=1e-12)


def test_turn_that_does_not_turn_fails():
    time, vint, edges, t_edge = turning_ramp(back=2.4e6)
    with pytest.raises(MeasureError):
        calibrate.turn(time, vint, edges, t_edge + 2e-9)


def test_turn_at_the_end_of_the_run_fails():
    time, vint, edges, t_edge = turning_ramp(edge=37)
    with pytest.raises(MeasureError):
        calibrate.turn(time, vint, edges, t_edge + 2e-9)


def test_threshold_between_the_last_two_edges():
    edges = 10e-9 + CLOCK * np.arange(30)
    time = np.arange(0, edges[-1], STEP)
    vint = 0.988 + 1e-3 / CLOCK * time
    # vint at edge 12 is 0.988 + 12.5 mV, at edge 13 0.988 + 13.5 mV
    level, width = calibrate.threshold(time, vint, edges, edges[13] + 3e-9)
    assert level == pytest.approx(0.988 + 13e-3, abs=1e-9)
    assert width == pytest.approx(1e-3, abs=1e-9)


def test_threshold_with_no_edge_before_the_decision_fails():
    edges = 10e-9 + CLOCK * np.arange(30)
    time = np.arange(0, edges[-1], STEP)
    with pytest.raises(MeasureError):
        calibrate.threshold(time, time, edges, 5e-9)


# CURRENTS

def test_currents_at_the_inputs():
    vin = np.linspace(1.3, 1.5, 9)
    up, down = calibrate.currents(vin, 13 / 8 * (vin - 1.1) / 40e3, 18 / 11 * (vin - 1.1) / 40e3)
    assert up[-1] == pytest.approx(16.25e-6)
    assert down[0] == pytest.approx(18 / 11 * 5e-6)
    assert len(up) == 41


@pytest.mark.parametrize("case", ["short", "negative", "backwards", "falling"])
def test_garbled_current_sweep_fails(case):
    vin = np.linspace(1.3, 1.5, 9)
    up = (vin - 1.1) / 40e3
    down = up * 1.007
    if case == "short":
        vin = vin[:-2]
        up, down = up[:-2], down[:-2]
    elif case == "negative":
        up = -up
    elif case == "backwards":
        vin = vin[::-1]
    else:
        down = down[::-1]
    with pytest.raises(MeasureError):
        calibrate.currents(vin, up, down)


# PARAMETERS AND THE MAP

def params(**change):
    vin = list(calibrate.INPUTS)
    result = {
        "corner": "tt", "vin": vin,
        "i_up": [13 / 8 * (v - 1.1) / 40e3 for v in vin],
        "i_dn": [18 / 11 * (v - 1.1) / 40e3 for v in vin],
        "c_up": 5.08e-12, "c_dn": 5.10e-12, "vh": 1.0,
        "taps": [0.4775 + 0.003 * k for k in range(16)], "vhold": 0.5,
        "vos_hi": -1e-3, "vos_lo": 1.5e-3, "t_L": 3.7e-9, "restart": 103e-9, "T_clk": CLOCK,
        "dither": calibrate.dither(),
    }
    result.update(change)
    return result


def test_design_from_parameters():
    design = calibrate.design(params(), 1.4)
    assert float(design.I_u) == pytest.approx(13 / 8 * 7.5e-6)
    assert float(design.I_d) == pytest.approx(18 / 11 * 7.5e-6 * 5.08 / 5.10)
    assert design.D == 5
    assert design.t_g == pytest.approx(3e-9)
    assert design.vos_lo == pytest.approx(1.5e-3)


def test_design_with_a_missing_parameter_fails():
    broken = params()
    del broken["t_L"]
    with pytest.raises(ValueError):
        calibrate.design(broken, 1.4)


def test_design_outside_the_inputs_fails():
    with pytest.raises(ValueError):
        calibrate.design(params(), 1.6)


def test_min_step_takes_the_worst_row_in_either_order():
    good = [300, 290, 281, 270]
    bad = [300, 290, 291, 270]
    assert calibrate.min_step([good, bad]) == -1
    assert calibrate.min_step([bad, good]) == -1
    assert calibrate.min_step([good]) == 9


def test_min_step_follows_the_transfer_direction():
    # a count that rises with vin is backward at every step
    assert calibrate.min_step([[270, 281, 290, 300]]) == -11


def test_residue_of_a_smooth_count_is_zero():
    x = 1 / (calibrate.INPUTS - calibrate.VREF)
    smooth = 1000 + 300 * x + 2 * x ** 2
    assert calibrate.residue_rms([smooth]) == pytest.approx(0, abs=1e-6)
    noisy = smooth + np.where(np.arange(41) % 2, 3.0, -3.0)
    assert calibrate.residue_rms([noisy]) == pytest.approx(3.0, rel=0.05)


def test_code_inl_of_a_bowed_transfer():
    inputs = calibrate.INPUTS
    # frequency linear in vin, then bowed by a parabola of 1 % of span at its peak
    frequency = 1e6 + 5e6 * (inputs - 1.3)
    span = 1e6
    bow = 0.01 * span * (1 - ((inputs - 1.4) / 0.1) ** 2)
    line = 64 / (frequency * CLOCK)
    bowed = 64 / ((frequency + bow) * CLOCK)
    assert calibrate.code_inl_pct([line]) == pytest.approx(0, abs=1e-9)
    worst = calibrate.code_inl_pct([line, bowed])
    assert worst == pytest.approx(calibrate.code_inl_pct([bowed, line]))
    # a parabola's largest deviation from its best line is 2/3 of its height
    assert worst == pytest.approx(2 / 3, rel=0.03)


def test_counts_fall_with_vin_on_the_design_parameters():
    code = calibrate.counts(params(), count=4)
    assert code.shape == (4, 41)
    assert np.all(code[:, 0] > code[:, -1])
    assert 64 * 25 < code.min() and code.max() < 64 * 50


def test_committed_tt_parameters_load():
    loaded = calibrate.load()
    assert loaded["corner"] == "tt"
    assert "generated" in loaded
    calibrate.design(loaded, calibrate.INPUTS)


# NOISE

def test_charge_noise_of_white_current():
    frequency = np.logspace(0, 11, 2001)
    density = np.full_like(frequency, 1e-12)
    duration = 100e-9
    # a white one-sided density S over a window T gives a charge variance of S T / 2
    assert calibrate.charge_noise(frequency, density, duration) == pytest.approx(
        np.sqrt(1e-24 * duration / 2), rel=0.02)
    assert calibrate.charge_noise(frequency, density, 2 * duration) == pytest.approx(
        np.sqrt(1e-24 * duration), rel=0.02)


def test_band_noise_of_a_flat_density():
    frequency = np.logspace(3, 10, 71)
    density = np.full_like(frequency, 10e-9)
    assert calibrate.band_noise(frequency, density, 200e6) == pytest.approx(10e-9 * np.sqrt(200e6), rel=1e-6)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError):
        calibrate.band_noise([1e3, 1e2, 1e4], [1e-9, 1e-9, 1e-9], 5e3)
    with pytest.raises(MeasureError):
        calibrate.charge_noise([1e3, 1e4], [1e-9, np.nan], 1e-7)


def test_thermal_ratio_of_a_40k_resistor():
    density = np.sqrt(4 * 1.380649e-23 * 300.15 * 40e3)
    assert calibrate.thermal_ratio(density, 40e3, 27.0) == pytest.approx(1.0)
    assert calibrate.thermal_ratio(density / 2, 40e3, 27.0) == pytest.approx(0.5)


# DECKS

def test_wiring_takes_the_top_level_lines():
    from model.bench import wiring
    text = wiring(["Xcint", "Cwint"])
    assert text.splitlines() == ["Xcint vint 0 cint", "Cwint vint 0 30f"]


def test_wiring_renames_only_the_named_element():
    from model.bench import wiring
    lines = wiring(["Xlpd", "Xrs"], {"Xrs": {"pd_h": "pd_rs"}}).splitlines()
    assert " pd_h " in lines[0] and "pd_rs" not in lines[0]
    assert lines[1].split()[6] == "pd_rs"


def test_wiring_of_a_missing_element_fails():
    from model.bench import wiring
    with pytest.raises(MeasureError):
        wiring(["Xcint", "Xnothing"])


def test_pair_noise_names_the_input_devices(tmp_path):
    from model.bench import pair_noise
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmp avdd vss clk inp inn outp outn\n"
                       "XM1 xn inp tail avdd sg13_hv_pmos w=5u l=0.8u ng=4\n"
                       "XM2 xp inn tail avdd sg13_hv_pmos w=5u l=0.8u ng=4\n"
                       "XM3 on op xn avdd sg13_hv_pmos w=2u l=0.5u\n"
                       ".ends cmp\n")
    assert pair_noise(netlist) == ["onoise_n.xcn.xm1.nsg13_hv_pmos", "onoise_n.xcn.xm2.nsg13_hv_pmos"]
    netlist.write_text(".subckt cmp avdd vss clk inp inn outp outn\n.ends cmp\n")
    with pytest.raises(MeasureError):
        pair_noise(netlist)
