#!/usr/bin/env python3
import glob
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spice
from wurx import Decision, Detector, ModelError, sensitivity, threshold_split, wake_threshold

IMBALANCES_DB = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10]


def load(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read the model {path}: {error}") from None
    try:
        detector = Detector(data["gate_v"], data["output_v"], data["current_a"], data["bias_v"],
                            data["swing_dbm"], data["swing_gain"])
        decision = Decision(data["fall_v"], data["hysteresis_v"])
        return data["corner"], detector, decision
    except KeyError as error:
        raise ModelError(f"{path} has no {error}") from None


def worst(powers):
    """The corner that needs the most power, and that power."""
    if not powers:
        raise ModelError("no corners to compare")
    corner = max(powers, key=lambda name: powers[name])
    return corner, powers[corner]


def sample_sigma(values):
    if len(values) < 2:
        raise ModelError(f"a sigma needs two or more samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sample_figures(pattern, name):
    """One figure from each sample's log, as 'name = value'."""
    paths = sorted(glob.glob(pattern))
    if not paths:
        raise ModelError(f"no logs match {pattern}")
    values = []
    for path in paths:
        with open(path) as stream:
            values.append(spice.figure(stream.read(), name, path))
    return values


# SENSITIVITY
def sweep(paths, extra_db):
    models = [load(path) for path in paths]
    imbalances = sorted(set(IMBALANCES_DB + extra_db))
    print("| imbalance (dB) | " + " | ".join(corner for corner, _, _ in models) + " | worst |")
    print("|---|" + "---|" * (len(models) + 1))
    for imbalance in imbalances:
        powers = {corner: sensitivity(detector, decision, imbalance)
                  for corner, detector, decision in models}
        corner, power = worst(powers)
        cells = " | ".join(f"{powers[name]:.1f}" for name, _, _ in models)
        print(f"| {imbalance:g} | {cells} | {power:.1f} ({corner}) |")
    one_branch = {corner: wake_threshold(detector, decision) for corner, detector, decision in models}
    cells = " | ".join(f"{one_branch[name]:.1f}" for name, _, _ in models)
    corner, power = worst(one_branch)
    print(f"| one branch | {cells} | {power:.1f} ({corner}) |")


# THRESHOLD SPLIT
# The trip bench refers its trips to vd with no test current, so its offset holds the detector
# pair's own output offset as well as the decision offset of subtractor and comparator. The two
# come from different devices, so the decision part is taken out in quadrature.
def decision_sigma(trip_sigma, detector_sigma):
    if trip_sigma < detector_sigma:
        raise ModelError(f"the trip offset sigma {trip_sigma:.4g} is below the detector's "
                         f"{detector_sigma:.4g}")
    return math.sqrt(trip_sigma ** 2 - detector_sigma ** 2)


def split(model_path, detector_logs, trip_logs, noise_log):
    corner, detector, decision = load(model_path)
    detector_sigma = sample_sigma(sample_figures(detector_logs, "det_offset_mv")) / 1e3
    trip_sigma = decision_sigma(sample_sigma(sample_figures(trip_logs, "offset_mv")) / 1e3,
                                detector_sigma)
    with open(noise_log) as stream:
        noise_rms = spice.figure(stream.read(), "output_noise_uv", noise_log) / 1e6
    sigmas = {"detector mismatch": detector_sigma, "subtractor and comparator offset": trip_sigma,
              "noise (an estimate from .noise)": noise_rms}
    nominal, shares = threshold_split(detector, decision, sigmas)
    print(f"Wake threshold at {corner}, one branch: {nominal:.2f} dBm, rising trip "
          f"{decision.rise_v * 1e3:.2f} mV")
    print()
    print("| source | at the outputs | threshold shift (dB) |")
    print("|---|---|---|")
    print(f"| hysteresis, half of {decision.hysteresis_v * 1e3:.2f} mV | "
          f"{decision.hysteresis_v / 2 * 1e3:.2f} mV | {shares['hysteresis']:.2f} |")
    for name, sigma in sigmas.items():
        print(f"| {name}, one sigma | {sigma * 1e3:.3f} mV | {shares[name]:.2f} |")
    random = math.sqrt(sum(sigma ** 2 for sigma in sigmas.values()))
    _, combined = threshold_split(detector, decision, {"all": random})
    print(f"| random sources together, one sigma | {random * 1e3:.3f} mV | {combined['all']:.2f} |")


def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "sensitivity":
        extra = []
        paths = []
        for argument in arguments[1:]:
            if argument.startswith("--imbalance="):
                extra.append(spice.number(argument.split("=", 1)[1], "imbalance"))
            else:
                paths.append(argument)
        sweep(paths, extra)
    elif len(arguments) == 5 and arguments[0] == "split":
        split(*arguments[1:])
    else:
        raise ModelError("usage: study.py sensitivity MODEL.json... [--imbalance=DB] | "
                         "study.py split MODEL.json DETECTOR_LOGS TRIP_LOGS NOISE_LOG")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
