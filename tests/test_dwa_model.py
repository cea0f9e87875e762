import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dwa_model  # noqa: E402


def test_pointers_rotate_per_polarity():
    outputs = dwa_model.select([3, -2, 5, -16, 20])
    states = [dwa_model.cell_states(pos, neg) for pos, neg in outputs]
    assert [cell for cell, s in enumerate(states[0]) if s] == [0, 1, 2]
    assert all(s == 1 for s in states[0] if s)
    assert [cell for cell, s in enumerate(states[1]) if s] == [0, 1]
    assert all(s == -1 for s in states[1] if s)
    assert [cell for cell, s in enumerate(states[2]) if s] == [3, 4, 5, 6, 7]
    assert states[3] == [-1] * 16
    assert states[4] == [1] * 16


def test_wrap_and_sum():
    outputs = dwa_model.select([10, 10, -7, 0])
    second = dwa_model.cell_states(*outputs[1])
    assert [cell for cell, s in enumerate(second) if s == 1] == [0, 1, 2, 3, 10, 11, 12, 13, 14, 15]
    assert sum(dwa_model.cell_states(*outputs[2])) == -7
    assert dwa_model.cell_states(*outputs[3]) == [0] * 16
    assert outputs[3] == (0xFFFF, 0xFFFF)
