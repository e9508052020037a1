import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import post  # noqa: E402
from model.choose import CHOSEN  # noqa: E402

AVDD = 3.3
TURN = 120e-9


def write_taps(folder, codes, swap=False, chop_stuck=False):
    """dir_h high for half of each turn; the select lines carry each down ramp's code and chop_h
    the swap state, 0 in the wake's period and toggled after each down ramp."""
    time = np.arange(0, 0.3e-6 + TURN * len(codes), 0.5e-9)
    index = np.floor((time - 0.3e-6) / TURN).astype(int)
    down = (time >= 0.3e-6) & (((time - 0.3e-6) % TURN) < TURN / 2)
    direction = np.where(down, AVDD, 0.0)
    code = np.array([codes[k] if 0 <= k < len(codes) else 0 for k in index])
    order = (1, 0, 2, 3) if swap else (0, 1, 2, 3)
    bits = [np.where((code >> bit) & 1, AVDD, 0.0) for bit in order]
    state = np.where(index < 0, 0, index % 2)
    chop = np.zeros_like(time) if chop_stuck else np.where(state == 1, AVDD, 0.0)
    columns = [direction] + bits + [chop]
    table = np.column_stack([c for column in columns for c in (time, column)])
    np.savetxt(folder / "taps.dat", table)


def run(folder, capsys):
    post.taps(folder)
    lines = capsys.readouterr().out.split("\n")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_designed_sequence_gives_no_error(tmp_path, capsys):
    write_taps(tmp_path, CHOSEN.dither[:24])
    figures = run(tmp_path, capsys)
    assert figures["errors"] == 0
    assert figures["turns"] == 24
    assert figures["swap_errors"] == 0


def test_swap_held_in_one_state_is_caught(tmp_path, capsys):
    write_taps(tmp_path, CHOSEN.dither[:24], chop_stuck=True)
    assert run(tmp_path, capsys)["swap_errors"] == 12


def test_stuck_sequence_is_caught(tmp_path, capsys):
    write_taps(tmp_path, [0] * 24)
    assert run(tmp_path, capsys)["errors"] == sum(1 for c in CHOSEN.dither[:24] if c)


def test_swapped_select_bits_are_caught(tmp_path, capsys):
    write_taps(tmp_path, CHOSEN.dither[:24], swap=True)
    assert run(tmp_path, capsys)["errors"] > 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.taps(tmp_path)
