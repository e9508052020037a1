import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import periods  # noqa: E402
from model.choose import CHOSEN  # noqa: E402

CLOCK = 20e-9
CODES = CHOSEN.dither


def write_record(path, lengths, first=1e-6):
    """pulse one clock wide at each top turn; the select lines step one clock after each bottom turn."""
    tops = first + CLOCK * np.concatenate(([0], np.cumsum(lengths)))
    time = np.arange(0, tops[-1] + 10 * CLOCK, 0.25e-9)
    pulse = np.zeros_like(time)
    for t in tops:
        pulse[(time >= t) & (time < t + CLOCK)] = 1.2
    code = np.zeros(len(time), dtype=int)
    for n, t in enumerate(tops):
        bottom = t + 0.6 * CLOCK * (lengths[min(n, len(lengths) - 1)])
        code[time >= bottom] = CODES[n + 1]
    bits = [np.where((code >> k) & 1, 1.2, 0.0) for k in range(4)]
    columns = [pulse] + bits
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]))


def figures(tmp_path, capsys, lengths13, lengths15):
    write_record(tmp_path / "periods13.dat", lengths13)
    write_record(tmp_path / "periods15.dat", lengths15)
    periods.figures(tmp_path)
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_known_periods_and_taps(tmp_path, capsys):
    lengths13 = [44, 45, 46, 43, 42, 44, 45, 46, 44, 43, 45]
    found = figures(tmp_path, capsys, lengths13, [28] * 11)
    assert found["n13_clk"] == [min(lengths13[2:10]), max(lengths13[2:10])]
    assert found["n15_clk"] == [28, 28]
    assert found["tap_low"] == [min(CODES[2:10])] * 2
    assert found["tap_high"] == [max(CODES[2:10])] * 2


def test_doubled_periods_are_read_as_such(tmp_path, capsys):
    found = figures(tmp_path, capsys, [88] * 11, [56] * 11)
    assert found["n13_clk"] == [88, 88]
    assert found["n15_clk"] == [56, 56]


def test_too_few_periods_fail(tmp_path, capsys):
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, capsys, [44] * 8, [28] * 11)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        periods.figures(tmp_path)
