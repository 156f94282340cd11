#!/usr/bin/env python3
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spice
import study
from wurx import ModelError, sensitivity

SIZE = (6.0, 3.4)
DPI = 110


def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def one(pattern):
    paths = sorted(glob.glob(pattern))
    if len(paths) != 1:
        raise ModelError(f"{len(paths)} files match {pattern}, not one")
    return paths[0]


def columns(path):
    with open(path) as stream:
        header = stream.readline().split()
    return header, spice.read_table(path, header)


# WAKE BENCH
def wake(runs, folder):
    run = one(os.path.join(runs, "typ", "spec", "wake", "typ"))
    _, (time, wake_v, vstore) = columns(os.path.join(run, "wake.txt"))
    _, (time_out, outa, outb) = columns(os.path.join(run, "outputs.txt"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2))
    top.plot([t * 1e6 for t in time], wake_v, label="WAKE")
    top.plot([t * 1e6 for t in time], vstore, label="VSTORE", linestyle="--")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    bottom.plot([t * 1e6 for t in time_out], [v * 1e3 for v in outa], label="OUTA")
    bottom.plot([t * 1e6 for t in time_out], [v * 1e3 for v in outb], label="OUTB")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us); -30 dBm on B, A from 1 us, B from 5.2 us")
    bottom.legend(loc="center right", fontsize=8)
    for axis in (top, bottom):
        for edge in (1.0, 5.2):
            axis.axvline(edge, color="grey", linewidth=0.5)
    save(figure, folder, "wake.png")


# DETECTOR
def detector(runs, folder):
    points = []
    for log in glob.glob(os.path.join(runs, "detector", "spec", "detector_diff", "typ*", "run.log")):
        with open(log) as stream:
            text = stream.read()
        power = spice.number(os.path.basename(os.path.dirname(log)).split("_pbranch_")[1], log)
        points.append((power, spice.figure(text, "det_diff_mv", log)))
    if len(points) < 3:
        raise ModelError(f"only {len(points)} detector runs")
    points.sort()
    corner, model, _ = study.load(os.path.join(runs, "typ", "spec", "model", "typ", "model.json"))
    powers = [points[0][0] + 0.25 * k for k in range(int((points[-1][0] - points[0][0]) / 0.25) + 1)]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogy([p for p, _ in points], [v for _, v in points], "o", label="transistors, extracted core")
    axis.semilogy(powers, [model.difference(p) * 1e3 for p in powers], label="model")
    axis.set_xlabel("power on branch A (dBm), B silent")
    axis.set_ylabel("v(OUTB) - v(OUTA) (mV)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, folder, "detector.png")


# TRIP CURVE
def trip(runs, folder):
    run = one(os.path.join(runs, "typ", "spec", "trip", "typ"))
    _, (time, vd, wake_v, vdd) = columns(os.path.join(run, "trip.txt"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([v * 1e3 for v in vd], wake_v, linewidth=0.8)
    axis.set_xlabel("v(OUTB) - v(OUTA) (mV), ramped up, then down")
    axis.set_ylabel("WAKE (V)")
    axis.set_xlim(0, 16)
    axis.grid(True, linewidth=0.3)
    save(figure, folder, "trip.png")


# RECTIFIER
def rectifier(runs, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    found = 0
    for path in sorted(glob.glob(os.path.join(runs, "rect", "spec", "rect_curve", "typ*", "curve.txt"))):
        power = os.path.basename(os.path.dirname(path)).split("_prf_")[1]
        with open(path) as stream:
            lines = stream.read().splitlines()
        if lines[:1] != ["load_ohm vout_v"] or any(not line[:1].isdigit() for line in lines[1:]):
            raise ModelError(f"{path} holds an unsettled or garbled load")
        loads = [spice.number(line.split()[0].replace("k", "e3"), path) for line in lines[1:]]
        volts = [spice.number(line.split()[1], path) for line in lines[1:]]
        axis.semilogx([load / 1e3 for load in loads], volts, "o-", label=f"{float(power):g} dBm")
        found += 1
    if found == 0:
        raise ModelError("no rectifier curves")
    axis.axhline(1.2, color="grey", linewidth=0.5)
    axis.set_xlabel("load (kohm)")
    axis.set_ylabel("dickson4 output (V)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, title="harvester port", title_fontsize=8)
    save(figure, folder, "rectifier.png")


# STORAGE NODE
def storage(runs, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("typ", "fast"):
        path = one(os.path.join(runs, "storage", "spec", "storage", corner, "steps.txt"))
        _, (time, vstore) = columns(path)
        axis.plot([t * 1e3 for t in time], vstore, label=corner, linewidth=0.8)
    for level in (1.08, 1.32):
        axis.axhline(level, color="grey", linewidth=0.5)
    axis.set_xlabel("time (ms); -10 dBm, 0 dBm from 4 ms after 1.2 V, -10 dBm 2 ms later")
    axis.set_ylabel("VSTORE (V), 100 nF")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, folder, "storage.png")


# SENSITIVITY
def imbalance(runs, folder, antenna_db):
    figure, axis = plt.subplots(figsize=SIZE)
    imbalances = [1 + 0.25 * k for k in range(37)]
    for corner in ("typ", "slow", "fast"):
        place = "typ" if corner == "typ" else "corners"
        _, model, decision = study.load(os.path.join(runs, place, "spec", "model", corner, "model.json"))
        axis.plot(imbalances, [sensitivity(model, decision, db) for db in imbalances], label=corner)
        if corner == "typ":
            axis.plot([antenna_db], [sensitivity(model, decision, antenna_db)], "ko",
                      label="antenna bench banks")
    axis.set_xlabel("branch imbalance (dB)")
    axis.set_ylabel("stronger branch at wake (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, folder, "sensitivity.png")


def main(arguments):
    if len(arguments) != 3:
        raise ModelError("usage: plots.py RUNS FOLDER ANTENNA_IMBALANCE_DB")
    runs, folder = arguments[0], arguments[1]
    antenna_db = spice.number(arguments[2], "antenna imbalance")
    os.makedirs(folder, exist_ok=True)
    wake(runs, folder)
    detector(runs, folder)
    trip(runs, folder)
    rectifier(runs, folder)
    storage(runs, folder)
    imbalance(runs, folder, antenna_db)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
