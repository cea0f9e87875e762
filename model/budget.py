#!/usr/bin/env python3
"""Edge asymmetry common to every cell that a THD+N limit can take, with the other parameters of one bench run."""

import argparse
import json
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from . import blocks, dac, tia  # noqa: E402


def load(path):
    """Parameters that the bench wrote to parameters.json in its run folder."""
    with open(path) as handle:
        data = json.load(handle)
    try:
        frequencies = np.array(data["frequencies"], dtype=float)
        parameters = dac.Parameters(
            levels=np.array(data["levels"], dtype=float), charges=np.array(data["charges"], dtype=float),
            transimpedance_ohm=float(data["transimpedance_ohm"]), pole_hz=float(data["pole_hz"]),
            zero_code_noise=dac.Density(frequencies, np.array(data["zero_code_noise"], dtype=float)),
            cell_noise=dac.Density(frequencies, np.array(data["cell_noise"], dtype=float)),
            gain_noise=dac.Density(frequencies, np.array(data["gain_noise"], dtype=float)),
            bounce=np.array(data["bounce"], dtype=float) if "bounce" in data else None,
            tia_law=tia.Law(**data["tia_law"]) if "tia_law" in data else None,
            tia_response=np.array(data["tia_response"], dtype=float) if "tia_response" in data else None)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a parameter file of the model bench ({error})") from error
    parameters.check()
    return parameters


def with_charges(parameters, charges):
    fields = dict(vars(parameters))
    fields["charges"] = charges
    return dac.Parameters(**fields)


def delay_charges(unit_a, delay_s, asymmetry_s):
    """Charges of a half cell with a common delay and an on/off asymmetry, no other error."""
    states = np.array([-1, 0, 1])
    common = -2 * unit_a * delay_s * (states[None, :] - states[:, None]).astype(float)
    return common + dac.asymmetry_charges(unit_a, asymmetry_s)


def largest_asymmetry(thdn_of, limit_db, high_s=1e-9, steps=12):
    """Largest asymmetry (seconds, either sign) whose THD+N stays at or below the limit.

    Bisects in log scale between 0.1 ps and high_s; THD+N must rise with |asymmetry|.
    """
    if thdn_of(0.0) > limit_db:
        return 0.0
    low, high = 1e-13, high_s
    if max(thdn_of(high), thdn_of(-high)) <= limit_db:
        raise ValueError(f"the limit holds even at {high_s * 1e9:.3g} ns")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if max(thdn_of(middle), thdn_of(-middle)) <= limit_db:
            low = middle
        else:
            high = middle
    return low


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD+N against the on/off asymmetry of a cell's edges")
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--limits", type=float, nargs="+", default=[-90.0, -100.0])
    args = parser.parse_args(argv)
    parameters = load(args.parameters)
    # the common part of per-cell charges
    charges = np.asarray(parameters.charges)
    delay, measured = blocks.asymmetry(charges if charges.ndim == 2 else charges.mean(axis=0), dac.UNIT_A)

    def thdn_of(asymmetry_s):
        return dac.thdn_db(with_charges(parameters, delay_charges(dac.UNIT_A, delay, asymmetry_s)))

    print(f"measured_delay_ns = {delay * 1e9:.4f}")
    print(f"measured_asymmetry_iu_ns = {measured * 1e9:.5f}")
    print(f"thdn_measured_db = {dac.thdn_db(parameters):.2f}")
    print(f"thdn_fitted_db = {thdn_of(measured):.2f}")
    print(f"thdn_without_asymmetry_db = {thdn_of(0.0):.2f}")
    for asymmetry_ns in (0.005, 0.01, 0.02, 0.05, 0.1, 0.2):
        print(f"thdn_at_{asymmetry_ns:g}_iu_ns_db = {thdn_of(asymmetry_ns * 1e-9):.2f}")
    for limit in args.limits:
        print(f"asymmetry_budget_{-limit:g}db_iu_ns = {largest_asymmetry(thdn_of, limit) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
