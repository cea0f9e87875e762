import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dwa_model  # noqa: E402
from model import dwa  # noqa: E402


def cells(states, value):
    return [cell for cell, state in enumerate(states) if state == value]


def test_hand_worked_rotations():
    # +3 takes 0..2, -2 takes 0..1 from its own pointer, +14 takes 3..15 and wraps to 0,
    # -15 takes 2..15 and wraps to 0, 0 dumps all, +20 is clamped to every cell
    states = dwa.cell_states([3, -2, 14, -15, 0, 20])
    assert cells(states[0], 1) == [0, 1, 2] and cells(states[0], -1) == []
    assert cells(states[1], -1) == [0, 1] and cells(states[1], 1) == []
    assert cells(states[2], 1) == [0] + list(range(3, 16))
    assert cells(states[3], -1) == [0] + list(range(2, 16))
    assert list(states[4]) == [0] * 16
    assert list(states[5]) == [1] * 16


def test_pointer_after_clamped_code():
    # -1 takes cell 0, a clamped -20 every cell and moves the pointer by 16, so -1 takes cell 1
    states = dwa.cell_states([-1, -20, -1])
    assert cells(states[0], -1) == [0]
    assert cells(states[2], -1) == [1]


def test_agrees_with_reference_model():
    codes = np.random.default_rng(11).integers(-18, 19, 4000)
    reference = [dwa_model.cell_states(pos, neg) for pos, neg in dwa_model.select(codes.tolist())]
    assert np.array_equal(dwa.cell_states(codes), np.array(reference))
    assert np.array_equal(dwa.cell_states(codes).sum(axis=1), np.clip(codes, -16, 16))
