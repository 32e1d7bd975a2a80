"""Records of the error model too long for CI, from folders of `signoff sim` runs.

    python3 -m model.records year FOLDER    a year of hourly samples, from the charge and sleep runs
    python3 -m model.records curve FOLDER   wrong-decision chance against distance, from model runs
"""

import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import errors  # noqa: E402

DISTANCES_MV = [1, 2, 3, 5, 7, 10, 15]


def figures(path):
    """'name = value' lines of a bench's output."""
    out = {}
    with open(path) as f:
        for line in f:
            if "=" not in line or line.startswith("note"):
                continue
            name, value = line.split("#", 1)[0].split("=", 1)
            try:
                out[name.strip()] = float(value)
            except ValueError as e:
                raise errors.ModelError(f"{path}: not a number in {line.strip()!r}") from e
    return out


def runs(folder, bench, log):
    found = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", log)))
    if not found:
        raise errors.ModelError(f"no {bench} runs under {folder}")
    return {os.path.basename(os.path.dirname(p)): figures(p) for p in found}


def need(table, name, where):
    if name not in table:
        raise errors.ModelError(f"{where}: no {name}")
    return table[name]


def year(folder):
    charge, sleep = runs(folder, "charge", "post.log"), runs(folder, "sleep", "post.log")
    if set(charge) != set(sleep):
        raise errors.ModelError(f"charge ran at {sorted(charge)}, sleep at {sorted(sleep)}")
    print("| run | charge a sample (nC) | sleep (nA) | a year (uC) | a year (uAh) | samples' share |")
    print("|---|---|---|---|---|---|")
    for where in sorted(charge):
        q = need(charge[where], "per_sample_nc", where) * 1e-9
        i = need(sleep[where], "ibat_na", where) * 1e-9
        total = errors.year_charge(q, i)
        share = errors.year_charge(q, 0.0) / total
        print(f"| {where} | {q*1e9:.4g} | {i*1e9:.4g} | {total*1e6:.4g} | {total/3.6e-3:.4g} | {share:.1%} |")


def curve(folder):
    models = runs(folder, "model", "command.log")
    print("| run | noise at the tap (uV) | " + " | ".join(f"{d} mV" for d in DISTANCES_MV) + " |")
    print("|---|---|" + "---|" * len(DISTANCES_MV))
    for where, table in sorted(models.items()):
        sigma = need(table, "noise_uv", where) * 1e-6
        ratio = need(table, "ratio_a", where)
        chances = [errors.wrong_decision(d * 1e-3, ratio, sigma) for d in DISTANCES_MV]
        print(f"| {where} | {sigma*1e6:.4g} | " + " | ".join(f"{p:.3g}" for p in chances) + " |")


def main(argv):
    jobs = {"year": year, "curve": curve}
    if len(argv) != 3 or argv[1] not in jobs:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        jobs[argv[1]](argv[2])
    except (errors.ModelError, OSError) as e:
        print(f"model records: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
