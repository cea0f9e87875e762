#!/usr/bin/env python3
"""Reference model of the selector: tri-level data-weighted averaging over 16 cells."""

CELLS = 16
ALL = (1 << CELLS) - 1


def clamp(code):
    return max(-CELLS, min(CELLS, code))


def window(start, count):
    """Bit mask of count cells from start, wrapping at 16."""
    mask = 0
    for offset in range(count):
        mask |= 1 << ((start + offset) % CELLS)
    return mask


def select(codes):
    """Registered (POS, NEG) masks after each sampled code; unused cells dump with both high."""
    positive_pointer = negative_pointer = 0
    outputs = []
    for code in codes:
        code = clamp(code)
        if code < 0:
            used = window(negative_pointer, -code)
            outputs.append((ALL & ~used, ALL))
            negative_pointer = (negative_pointer - code) % CELLS
        else:
            used = window(positive_pointer, code)
            outputs.append((ALL, ALL & ~used))
            positive_pointer = (positive_pointer + code) % CELLS
    return outputs


def cell_states(pos, neg):
    """+1, -1 or 0 for each cell from one pair of masks."""
    states = []
    for cell in range(CELLS):
        p, n = (pos >> cell) & 1, (neg >> cell) & 1
        states.append(1 if p and not n else -1 if n and not p else 0)
    return states
