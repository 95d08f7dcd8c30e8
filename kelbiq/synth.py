import argparse
import itertools
import json
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

FS = 10e6
FC = 1.00e6
SYNTHESIS_FILE = pathlib.Path("build/synthesis.json")
UNIT_RANGE = range(20, 41)   # units in B and D

# ROW FREQUENCIES
PASSBAND_HZ = 100e3
STOPBAND_HZ = 4e6
TONE_BIN = 7
TONE_RECORD = 128
CORNER_DROP_DB = 3.01

# ROW LIMITS
GAIN_LIMIT_DB = 0.3
CORNER_TOLERANCE = 0.03
STOP_LOSS_DB = 34.0
ERROR_LIMIT_PCT = 5.0

# BRANCHES
# Each term is the sign with which the branch's charge enters the charge equations.
BRANCHES = {
    "G": {"from": "x", "to": "int1", "kind": "delay-free", "sample": 1, "transfer": 1, "term": -1},
    "C": {"from": "v2", "to": "int1", "kind": "delay-free", "sample": 1, "transfer": 1, "term": +1},
    "A": {"from": "v1", "to": "int2", "kind": "delay-free", "sample": 2, "transfer": 2, "term": -1},
    "J": {"from": "x", "to": "int2", "kind": "delayed", "sample": 1, "transfer": 2, "term": -1},
    "F": {"from": "v2", "to": "int2", "kind": "delayed", "sample": 1, "transfer": 2, "term": -1},
    "I": {"from": "x", "to": "int2", "kind": "unswitched", "sample": None, "transfer": None, "term": +1},
}
FEEDBACK = {"int1": "D", "int2": "B"}
CAPACITORS = ("A", "B", "C", "D", "F", "G", "I", "J")

# A delay-free branch charges the summing node from the source, and so does an
# unswitched one whenever its source moves, so both invert. A delayed branch
# dumps its sampled charge with the source side back at vcm, so it does not.
KIND_SIGN = {"delay-free": -1, "delayed": +1, "unswitched": -1}


def crossed(name, branches=BRANCHES):
    branch = branches[name]
    return KIND_SIGN[branch["kind"]] != branch["term"]


def branch_table(branches=BRANCHES):
    table = {}
    for name, branch in branches.items():
        table[name] = {
            "from": branch["from"],
            "to": branch["to"],
            "kind": branch["kind"],
            "sample": branch["sample"],
            "transfer": branch["transfer"],
            "crossed": crossed(name, branches),
            "sign": branch["term"],
        }
    return table


# TARGET
def prewarp(fs=FS, fc=FC):
    return math.tan(math.pi * fc / fs)


def denominator(fs=FS, fc=FC):
    k = prewarp(fs, fc)
    root2 = math.sqrt(2.0)
    return (1 + root2 * k + k * k, 2 * k * k - 2, 1 - root2 * k + k * k)


def h_target(z, fs=FS, fc=FC):
    k = prewarp(fs, fc)
    a0, a1, a2 = denominator(fs, fc)
    inverse = 1 / np.asarray(z, dtype=complex)
    return k * k * (1 + inverse) ** 2 / (a0 + a1 * inverse + a2 * inverse**2)


def normalised(fs=FS, fc=FC):
    k = prewarp(fs, fc)
    a0, a1, a2 = denominator(fs, fc)
    f = 1 - a2 / a0
    product = 2 - f + a1 / a0
    a = math.sqrt(product)
    i = k * k / (a0 * (1 - f))
    j = product * (1 - i)
    return {"A": a, "B": 1.0, "C": a, "D": 1.0, "F": f, "G": a, "I": i, "J": j}


# CHARGE EQUATIONS
def _source(branch, v1, v2a, x):
    if branch["from"] == "x":
        return x
    if branch["from"] == "v1" and branch["sample"] == 2:
        return v1
    if branch["from"] == "v2" and branch["sample"] == 1:
        return v2a
    raise ValueError(f"no charge equation for a branch from {branch['from']} sampled in phase {branch['sample']}")


def _charge_system(z, caps, branches=BRANCHES):
    """Matrix of the charge equations in v1, v2 and v2a, and their right side for a unit input."""
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    delay = 1 / z
    matrix = np.zeros(z.shape + (3, 3), dtype=complex)
    rhs = np.zeros(z.shape + (3,), dtype=complex)
    v1, v2, v2a = np.eye(3)

    # Unknown order is v1, v2, v2a
    matrix[..., 0, :] = caps["D"] * (1 - delay)[..., None] * v1
    matrix[..., 1, :] = caps["B"] * (v2 - v2a)
    matrix[..., 2, :] = caps["B"] * (v2a - delay[..., None] * v2)
    for name, branch in branches.items():
        term = branch["term"] * caps[name]
        if branch["kind"] == "unswitched":
            rhs[..., 2] += term * (1 - delay)
            continue
        row = 0 if branch["to"] == "int1" else 1
        if branch["from"] == "x":
            rhs[..., row] += term
        else:
            matrix[..., row, :] -= term * _source(branch, v1, v2a, None)
    return matrix, rhs


def responses(z, caps, branches=BRANCHES):
    """Solve the charge equations for a unit input, giving v1, v2 and v2a (v2 during phase 1)."""
    matrix, rhs = _charge_system(z, caps, branches)
    solved = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return solved[..., 0], solved[..., 1], solved[..., 2]


def noise_transfer(z, caps, branches=BRANCHES):
    """Transfer to the output v2 of a voltage e1 left on v1 as phase 1 ends and of e2 left
    on v2 as phase 2 ends, as sampled noise enters each integrator."""
    matrix, _ = _charge_system(z, caps, branches)
    rhs = np.zeros(matrix.shape[:-1] + (2,), dtype=complex)
    rhs[..., 0, 0] = caps["D"]
    rhs[..., 1, 1] = caps["B"]
    solved = np.linalg.solve(matrix, rhs)
    return solved[..., 1, 0], solved[..., 1, 1]


def h_syn(z, units, branches=BRANCHES):
    scalar = np.ndim(z) == 0
    result = responses(z, units, branches)[1]
    return result[0] if scalar else result


def charge_run(x, caps, branches=BRANCHES):
    """Step the charge equations sample by sample. x may carry leading batch axes."""
    x = np.asarray(x, dtype=float)
    v1 = np.zeros_like(x)
    v2 = np.zeros_like(x)
    v2a = np.zeros_like(x)
    last_x = np.zeros(x.shape[:-1])
    last_v1 = np.zeros(x.shape[:-1])
    last_v2 = np.zeros(x.shape[:-1])
    into = {"int1": [], "int2": []}
    unswitched = []
    for name, branch in branches.items():
        if branch["kind"] == "unswitched":
            unswitched.append(branch["term"] * caps[name] / caps["B"])
        else:
            into[branch["to"]].append((branch, branch["term"] * caps[name] / caps[FEEDBACK[branch["to"]]]))

    for n in range(x.shape[-1]):
        now = x[..., n]
        held = last_v2 + sum(gain * (now - last_x) for gain in unswitched)
        first = last_v1 + sum(gain * _source(branch, None, held, now) for branch, gain in into["int1"])
        second = held + sum(gain * _source(branch, first, held, now) for branch, gain in into["int2"])
        v1[..., n], v2[..., n], v2a[..., n] = first, second, held
        last_x, last_v1, last_v2 = now, first, second
    return v1, v2, v2a


# FIGURES
def _z(frequency, fs):
    return np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fs)


def gain_db(frequency, caps, fs=FS):
    return 20 * np.log10(np.abs(h_syn(_z(frequency, fs), caps)))


def corner_frequency(caps, fs=FS, fc=FC):
    """Frequency where the gain is 3.01 dB below the passband gain, or None."""
    level = gain_db(PASSBAND_HZ, caps, fs) - CORNER_DROP_DB
    grid = np.geomspace(2 * PASSBAND_HZ, 0.49 * fs, 400)
    below = np.nonzero(gain_db(grid, caps, fs) < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    low, high = grid[below[0] - 1], grid[below[0]]
    return brentq(lambda f: gain_db(f, caps, fs) - level, low, high, xtol=1e-6)


def figures(caps, fs=FS, fc=FC):
    corner = corner_frequency(caps, fs, fc)
    tone = np.exp(2j * np.pi * TONE_BIN / TONE_RECORD)
    target = h_target(tone, fs, fc)
    return {
        "gain_100k_db": float(gain_db(PASSBAND_HZ, caps, fs)),
        "f3db_mhz": None if corner is None else corner / 1e6,
        "atten_4m_db": float(-gain_db(STOPBAND_HZ, caps, fs)),
        "err_546k_pct": float(100 * abs(h_syn(tone, caps) - target) / abs(target)),
    }


def margins(row_figures, fc=FC):
    """Distance of each figure from its limit, in the figure's unit (negative fails)."""
    corner = row_figures["f3db_mhz"]
    return {
        "gain_100k_db": GAIN_LIMIT_DB - abs(row_figures["gain_100k_db"]),
        "f3db_mhz": -math.inf if corner is None else CORNER_TOLERANCE - abs(corner * 1e6 / fc - 1),
        "atten_4m_db": row_figures["atten_4m_db"] - STOP_LOSS_DB,
        "err_546k_pct": ERROR_LIMIT_PCT - row_figures["err_546k_pct"],
    }


def score(row_figures, exact_margins, fc=FC):
    """Least share, over the rows, of the exact set's margin that a rounded set keeps."""
    kept = margins(row_figures, fc)
    return min(kept[row] / exact_margins[row] for row in kept)


def total_units(units):
    return sum(units[name] for name in CAPACITORS)


# ROUNDING SEARCH
def candidates(values, unit_range):
    for size in unit_range:
        near = [
            [round(values[name] * size) + step for step in (-1, 0, 1)]
            for name in ("G", "F", "I", "J")
        ]
        for shared, f, i, j in itertools.product(*near):
            if min(shared, f, i, j) < 1:
                continue
            yield {"A": shared, "B": size, "C": shared, "D": size, "F": f, "G": shared, "I": i, "J": j}


def search(fs=FS, fc=FC, unit_range=UNIT_RANGE):
    """Best rounded set: the most kept margin on the worst row, then the fewest units."""
    values = normalised(fs, fc)
    exact = margins(figures(values, fs, fc), fc)
    best = None
    count = 0
    for units in candidates(values, unit_range):
        count += 1
        row_figures = figures(units, fs, fc)
        kept = score(row_figures, exact, fc)
        if kept <= 0:
            continue
        key = (-kept, total_units(units))
        if best is None or key < best[0]:
            best = (key, units, row_figures, kept)
    if best is None:
        raise RuntimeError("no rounded set meets every row")
    _, units, row_figures, kept = best
    return {"units": units, "figures": row_figures, "score": kept, "candidates": count, "exact_margins": exact}


def synthesis(fs=FS, fc=FC):
    found = search(fs, fc)
    return {
        "fs": fs,
        "fc": fc,
        "K": prewarp(fs, fc),
        "a": list(denominator(fs, fc)),
        "normalised": normalised(fs, fc),
        "units": found["units"],
        "branches": branch_table(),
        "figures": found["figures"],
        "score": found["score"],
        "search": {
            "unit_range": [min(UNIT_RANGE), max(UNIT_RANGE)],
            "candidates": found["candidates"],
            "exact_margins": found["exact_margins"],
        },
    }


def load(path=SYNTHESIS_FILE):
    """The synthesis written by the command line, or a fresh one where there is none."""
    path = pathlib.Path(path)
    if path.exists():
        return json.loads(path.read_text())
    return synthesis()


# COMMAND LINE
def report(result):
    lines = ["branch  from  to    kind        sampled  transferred  crossed  normalised  units"]
    for name, branch in result["branches"].items():
        sampled = "-" if branch["sample"] is None else f"phase {branch['sample']}"
        transferred = "-" if branch["transfer"] is None else f"phase {branch['transfer']}"
        lines.append(
            f"{name:<7} {branch['from']:<5} {branch['to']:<5} {branch['kind']:<11} {sampled:<8} "
            f"{transferred:<12} {'yes' if branch['crossed'] else 'no':<8} "
            f"{result['normalised'][name]:<11.6f} {result['units'][name]}"
        )
    for name in ("B", "D"):
        lines.append(f"{name:<7} feedback of {'int2' if name == 'B' else 'int1':<43} {1.0:<11.6f} {result['units'][name]}")
    row = result["figures"]
    lines += [
        "",
        f"gain at 100 kHz       {row['gain_100k_db']:+.4f} dB",
        f"-3 dB frequency       {row['f3db_mhz']:.5f} MHz",
        f"loss at 4 MHz         {row['atten_4m_db']:.2f} dB",
        f"error at 546.875 kHz  {row['err_546k_pct']:.3f} %",
        f"units a side          {total_units(result['units'])}",
        f"score                 {result['score']:.4f} (least share of the exact set's margin kept, "
        f"{result['search']['candidates']} candidates)",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbiq.synth")
    parser.add_argument("--json", type=pathlib.Path, help="write the synthesis to this file")
    arguments = parser.parse_args(argv)

    result = synthesis()
    print(report(result))
    if arguments.json:
        arguments.json.parent.mkdir(parents=True, exist_ok=True)
        arguments.json.write_text(json.dumps(result, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
