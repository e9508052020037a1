import numpy as np
import pytest

from model.choose import CHOSEN, Candidate, bit_reversed, ends_early, lfsr7, taps


def test_lfsr_wakes_from_zero_and_runs_all_127_states():
    states = lfsr7(0, bits=tuple(range(7)))
    assert states[:9] == (0, 1, 3, 7, 15, 31, 63, 126, 125)
    assert len(set(states)) == 127
    assert 0x7F not in states


def test_lfsr_refuses_its_stuck_state():
    with pytest.raises(ValueError):
        lfsr7(0x7F)


def test_lfsr_code_takes_the_named_state_bits():
    # state 0b0000111 after three steps: bits 0 to 2 set
    assert lfsr7(0, bits=(2, 1, 0))[3] == 0b111
    assert lfsr7(0, bits=(3, 4, 5, 6))[3] == 0
    assert lfsr7(0, bits=(2, 3, 4, 5))[3] == 1


def test_taps_are_centred_and_evenly_spaced():
    levels = np.array(taps(16, 3.0))
    assert levels.mean() == pytest.approx(0.5)
    assert np.diff(levels) == pytest.approx(np.full(15, 3e-3))
    assert levels[0] == pytest.approx(0.4775)


def test_bit_reversed_count():
    assert bit_reversed(4) == (0, 2, 1, 3)
    assert bit_reversed(8) == (0, 4, 2, 6, 1, 5, 3, 7)


def test_end_taps_in_periods_three_to_ten():
    assert ends_early(CHOSEN)
    late = Candidate("late", (9, 8), (10, 7), 2, 16, 3.0, tuple(range(16)))
    assert not ends_early(late)
    early = Candidate("early", (9, 8), (10, 7), 2, 16, 3.0, (5, 5, 15, 0) + tuple(range(16)))
    assert ends_early(early)
