"""Tri-level data-weighted averaging over 16 cells as rtl/selector.sv does it, for whole records."""

import numpy as np

CELLS = 16


def cell_states(codes, cells=CELLS):
    """States (+1, -1, 0) of every cell for every code, shape (len(codes), cells).

    A positive code c puts the c cells from the positive pointer at +1 and moves that
    pointer by c; a negative code does the same with its own pointer and -1. Codes beyond
    the cell count are clamped.
    """
    codes = np.clip(np.asarray(codes, dtype=np.int64), -cells, cells)
    positive = np.where(codes > 0, codes, 0)
    negative = np.where(codes < 0, -codes, 0)

    # each pointer before a code is the sum of the earlier codes of its polarity
    positive_pointer = (np.cumsum(positive) - positive) % cells
    negative_pointer = (np.cumsum(negative) - negative) % cells
    pointer = np.where(codes < 0, negative_pointer, positive_pointer).astype(np.int16)

    offset = (np.arange(cells, dtype=np.int16)[None, :] - pointer[:, None]) % cells
    used = offset < np.abs(codes).astype(np.int16)[:, None]
    return (np.sign(codes)[:, None] * used).astype(np.int8)
