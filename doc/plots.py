"""Datasheet plots, drawn from the run folders that `signoff run signoff/kosdip.toml` leaves.

python3 doc/plots.py [RUN]   RUN defaults to build/signoff/kosdip

The PNGs are generated files: each names this script, its run folder within the clone that made
it and that clone's commit in its metadata, and is drawn again whenever the datasheet's figures
are taken from a new run.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
SAMPLES = {"trip": 5, "model": 3, "sleep": 3}


class RunError(Exception):
    pass


def figures(folder, log):
    """The "name = number" lines of one run's log."""
    path = folder / log
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        hit = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$", line)
        if hit:
            found[hit.group(1)] = float(hit.group(2))
    return found


def table(path):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with path.open() as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise RunError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, i] for i, name in enumerate(names)}


def runs(bench_dir, corner, samples, nominal=True):
    """The nominal run, then each seed, as (label, folder)."""
    out = [("nominal", bench_dir / corner)] if nominal else []
    out += [(f"seed {k}", bench_dir / f"{corner}_sample_{k}") for k in range(1, samples + 1)]
    return out


def source(run):
    """The run folder relative to the clone that made it, and that clone's commit; never a
    machine path."""
    for top in [run, *run.parents]:
        if (top / ".git").exists():
            break
    else:
        raise RunError(f"{run}: not inside a git clone, so its commit is unknown")
    commit = subprocess.run(["git", "-C", str(top), "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise RunError(f"{top}: git describe failed")
    return f"{run.relative_to(top)} at commit {commit.stdout.strip()}"


def save(fig, name, run):
    path = ROOT / "doc" / name
    origin = source(run)
    fig.savefig(path, dpi=100, metadata={"Software": "doc/plots.py", "Source": origin})
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)} from {origin}")


def trip_plot(run):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for i, corner in enumerate(CORNERS):
        # every trip row runs on seeds, so CI runs the trip bench without a nominal die
        for j, (_, folder) in enumerate(runs(run / "spec" / "trip", corner, SAMPLES["trip"], nominal=False)):
            got = figures(folder, "command.log")
            x = i + (j - 2) * 0.08
            ax.plot(x, got["fall_v"], "o", color="tab:blue", ms=5)
            ax.plot(x, got["rise_v"], "o", color="tab:red", ms=5)
    ax.axhspan(1.5, 1.7, color="0.92", zorder=0)
    ax.axhline(1.6, color="0.5", lw=0.8, ls="--")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("trip at the cell (V)")
    ax.set_ylim(1.48, 1.74)
    ax.plot([], [], "o", color="tab:blue", label="falling trip")
    ax.plot([], [], "o", color="tab:red", label="rising trip")
    ax.legend(loc="upper right", fontsize=8, ncol=3)
    ax.set_title("Trip bench: five seeds a corner", fontsize=10)
    fig.tight_layout()
    save(fig, "trip.png", run)


def startup_plot(run):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    final = 0.0
    for corner in CORNERS:
        tab = table(run / "spec" / "startup" / corner / "startup.dat")
        t = tab["time"]
        strobe = t[np.argmax(tab["v(strobe)"] > 0.5 * tab["v(vdd)"][-1])]
        keep = (t >= strobe) & (t <= strobe + 80e-6)
        us = (t[keep] - strobe) * 1e6
        top.plot(us, tab["v(xafe.vref)"][keep], label=corner)
        bottom.plot(us, tab["iref"][keep] * 1e9, label=corner)
        final = max(final, tab["iref"][keep][-1] * 1e9)

    # the injector's first microsecond reaches tens of uA and would hide the settling
    bottom.set_ylim(0, 1.6 * final)
    for ax in (top, bottom):
        ax.axvline(66, color="0.5", lw=0.8, ls="--")
    top.set_ylabel("vref (V)")
    bottom.set_ylabel("iref (nA)")
    bottom.set_xlabel("time from the strobe (us)")
    top.legend(fontsize=8)
    top.set_title("Startup bench: both references from every node discharged", fontsize=10)
    fig.tight_layout()
    save(fig, "startup.png", run)


def sleep_plot(run):
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for label, folder in runs(run / "spec" / "sleep", "fast_hot", SAMPLES["sleep"])[1:]:
        tab = table(folder / "sleep.dat")
        t, on = tab["time"], tab["v(on)"]
        falls = np.flatnonzero((on[:-1] > 0.5 * on.max()) & (on[1:] <= 0.5 * on.max()))
        if len(falls) != 1:
            raise RunError(f"{folder}: expected one sample")
        t_off = t[falls[0]]
        keep = t >= t_off + 5e-6
        ax.semilogy((t[keep] - t_off) * 1e6, np.abs(tab["i(vcell)"][keep]) * 1e9, label=label)
    ax.axvspan(200, 300, color="0.9", zorder=0)
    ax.axhline(1.0, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("time after on falls (us)")
    ax.set_ylabel("cell current (nA)")
    ax.legend(fontsize=8)
    ax.set_title("Sleep bench at fast_hot (2.8 V, 70 C), three seeds", fontsize=10)
    fig.tight_layout()
    save(fig, "sleep.png", run)


def model_plot(run):
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for i, corner in enumerate(CORNERS):
        # model_trip judges the seeds alone, so the other corners run no nominal
        for j, (label, folder) in enumerate(runs(run / "spec" / "model", corner, SAMPLES["model"])[1:]):
            got = figures(folder, "command.log")
            x = i + (j - 1) * 0.12
            ax.plot(x, got["model_fall_v"], "o", color="tab:green", ms=5)
            ax.plot(x, got["transistor_fall_v"], "x", color="tab:blue", ms=6)
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("falling trip (V)")
    ax.plot([], [], "o", color="tab:green", label="model")
    ax.plot([], [], "x", color="tab:blue", label="transistors")
    ax.legend(fontsize=8)
    ax.set_title("Model bench: three seeds a corner", fontsize=10)
    fig.tight_layout()
    save(fig, "model.png", run)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "kosdip").resolve()
    try:
        trip_plot(run)
        startup_plot(run)
        sleep_plot(run)
        model_plot(run)
    except (RunError, KeyError) as err:
        sys.exit(f"plots: {err}")
