import math
import os
import re
import subprocess

from wurx import ModelError, interpolate

FAILURES = [
    r"(?im)^\s*error\b.*$",
    r"(?im)^.*\bfailed!?\s*$",
    r"(?im)^.*timestep too small.*$",
    r"(?im)^.*simulation\(s\) aborted.*$",
    r"(?im)^.*singular matrix.*$",
]


def run(deck, folder, log_name):
    """Run one deck in batch mode on one thread; any error in its log fails the run."""
    log = os.path.join(folder, log_name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=environment)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text, log)
    return text


def check_log(text, where):
    for pattern in FAILURES:
        match = re.search(pattern, text)
        if match:
            raise ModelError(f"ngspice: {match.group(0).strip()}, see {where}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite: '{text}'")
    return value


def figure(text, name, where):
    """The last 'name = value' line of a log, as ngspice's print, echo and meas write it."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not values:
        raise ModelError(f"no {name} in {where}")
    return number(values[-1], f"{name} in {where}")


def read_table(path, columns):
    """A wrdata file with wr_singlescale and wr_vecnames set: a header, then rows of numbers."""
    if not os.path.isfile(path):
        raise ModelError(f"no data file {path}")
    with open(path) as stream:
        lines = [line for line in stream.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds no sweep")
    header = lines[0].split()
    if header != columns:
        raise ModelError(f"{path}: header {header} is not {columns}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ModelError(f"{path} line {index}: '{line}' does not have {len(columns)} columns")
        rows.append([number(field, f"{path} line {index}") for field in fields])
    for previous, row in zip(rows, rows[1:]):
        if row[0] <= previous[0]:
            raise ModelError(f"{path}: the sweep does not rise at {row[0]:.6g}")
    return [list(column) for column in zip(*rows)]


def log_slope(xs, ys, x, half_step):
    """d ln y / dx at x, from the two points half_step either side."""
    low = interpolate(xs, ys, x - half_step)
    high = interpolate(xs, ys, x + half_step)
    if low <= 0 or high <= 0:
        raise ModelError("a logarithmic slope needs positive values")
    return (math.log(high) - math.log(low)) / (2 * half_step)
