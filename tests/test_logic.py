import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import logic  # noqa: E402
from model import pulses  # noqa: E402


# FIGURES FROM THE SIMULATOR'S OUTPUT

def test_figure_read():
    text = "tt_1v30: count 2759 (expected 2759)\nfailures = 3\n$finish called\n"
    assert logic.figure(text, "failures") == 3
    assert logic.figure("reset_unknowns=17", "reset_unknowns") == 17


def test_figure_missing_fails():
    with pytest.raises(ValueError):
        logic.figure("tt_1v30: count 2759\n", "failures")


def test_figure_garbled_fails():
    for line in ("failures = x", "failures = 1.5", "failures = -1", "failures = 2 3"):
        with pytest.raises(ValueError):
            logic.figure(line, "failures")


def test_figure_repeated_fails():
    with pytest.raises(ValueError):
        logic.figure("failures = 0\nfailures = 2\n", "failures")


def test_icarus_version():
    assert logic.icarus_version("Icarus Verilog version 13.0 (stable) (v13_0)\n") == 13
    assert logic.icarus_version("Icarus Verilog version 11.0 (stable) ()") == 11
    with pytest.raises(ValueError):
        logic.icarus_version("iverilog: command not found")


# PULSE TRAINS

def test_train_count_spans_pulses_3_to_67():
    edges, count = pulses.train("tt", 1.4)
    assert len(edges) == 67
    assert count == edges[66] - edges[2]
    assert all(25 <= later - earlier <= 50 for earlier, later in zip(edges[2:], edges[3:]))


def test_train_period_falls_with_input():
    _, low = pulses.train("tt", 1.3)
    _, high = pulses.train("tt", 1.5)
    assert 1.3 < low / high < 1.9


def test_stalled_count():
    assert logic.stalled_count([10, 40, 70, 100]) == 100 - 70 + 256
    assert logic.stalled_count([10, 40]) == 0


def test_write_and_reject(tmp_path):
    pulses.write(tmp_path / "a.hex", 300, [5, 30, 300], "note")
    words = [line for line in (tmp_path / "a.hex").read_text().splitlines() if not line.startswith("//")]
    assert words[:4] == ["0000012c", "00000005", "0000001e", "0000012c"]
    assert len(words) == pulses.WORDS and words[-1] == "ffffffff"
    for edges in ([30, 5], [0, 5], [5, 5]):
        with pytest.raises(ValueError):
            pulses.write(tmp_path / "b.hex", 0, edges, "note")
