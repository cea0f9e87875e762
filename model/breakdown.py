#!/usr/bin/env python3
"""Dynamic range and THD+N of one bench run's model, its contributors added one at a time."""

import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from . import budget, dac  # noqa: E402


def contributors(parameters):
    """(name, parameters) from the modulator alone to the whole model, each adding one part."""
    ideal = dac.ideal(cells=parameters.levels.shape[0])
    steps = [("modulator", ideal)]

    def add(name, **changes):
        fields = dict(vars(steps[-1][1]))
        fields.update(changes)
        steps.append((name, dac.Parameters(**fields)))

    add("zero_code_noise", zero_code_noise=parameters.zero_code_noise)
    add("cell_noise", cell_noise=parameters.cell_noise, gain_noise=parameters.gain_noise)
    add("levels", levels=parameters.levels, transimpedance_ohm=parameters.transimpedance_ohm,
        pole_hz=parameters.pole_hz)
    add("charges", charges=parameters.charges)
    add("bounce", bounce=parameters.bounce)
    if getattr(parameters, "tia_law", None) is not None:
        add("tia_law", tia_law=parameters.tia_law, tia_response=parameters.tia_response)
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="dynamic range and THD+N as the model's parts are added")
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--periods", type=int, default=341, help="periods of the 1 kHz tone in each record")
    args = parser.parse_args(argv)
    if args.periods < 8:
        parser.error("--periods must be 8 or more")
    for name, parameters in contributors(budget.load(args.parameters)):
        print(f"dr_{name}_db = {dac.dr_db(parameters, periods=args.periods):.2f}")
        print(f"thdn_{name}_db = {dac.thdn_db(parameters, periods=args.periods):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"breakdown: {error}", file=sys.stderr)
        sys.exit(1)
