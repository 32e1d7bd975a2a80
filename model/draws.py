"""The model bench's deck, settled at 1.64 V as the trip bench's first hold period and stopped at
50 us, where the trip bench reads its first prediction before it moves the cell, so that vref and
tap A can be set beside a trip run's of the same corner and seed.

    python3 -m model.draws                  a command bench (sweeps/model-draws.toml): prints the figures
    python3 -m model.draws compare A B      A: folder of these runs, B: folder of trip runs
"""

import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from model import bench  # noqa: E402

SETTLE_END = 50e-6


def settle():
    folder, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    bench.SETTLE_V = 1.64
    bench.PREDICT_AT = SETTLE_END
    deck = os.path.join(folder, "draws.sp")
    bench.write_deck("model.sp", deck, bench.transient_values(header, netlist))
    with open(deck) as f:
        text = f.read()
    cut = text.index("if pred lt 1.3")
    text = text[:cut] + "wrdata draws.dat v(xafe.vref) v(xafe.tap_a)\nquit 0\n.endc\n.end\n"
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(folder, "draws.log"), "w") as out:
        status = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        print(f"draws: ngspice exited with {status}", file=sys.stderr)
        return 1
    tab = measure.read_table(os.path.join(folder, "draws.dat"), ["v(xafe.vref)", "v(xafe.tap_a)"])
    print(f"settle_time_us = {tab['time'][-1]*1e6:.6f}")
    print(f"settle_vref_v = {tab['v(xafe.vref)'][-1]:.9f}")
    print(f"settle_tap_a_v = {tab['v(xafe.tap_a)'][-1]:.9f}")
    return 0


def compare(mine, trips):
    """Each run of mine beside the trip run of the same name, at the same time point."""
    found = sorted(glob.glob(os.path.join(mine, "spec", "draws", "*", "draws.dat")))
    if not found:
        print(f"draws: no runs under {mine}", file=sys.stderr)
        return 1
    print("| run | time (us) | vref here (V) | vref, trip bench (V) | difference (uV) | tap A difference (uV) |")
    print("|---|---|---|---|---|---|")
    status = 0
    for path in found:
        name = os.path.basename(os.path.dirname(path))
        here = measure.read_table(path, ["v(xafe.vref)", "v(xafe.tap_a)"])
        other = os.path.join(trips, "spec", "trip", name, "hold.dat")
        if not os.path.exists(other):
            print(f"| {name} | | | no trip run | | |")
            status = 1
            continue
        trip = measure.read_table(other, ["v(xafe.vref)", "v(xafe.tap_a)"])
        when = here["time"][-1]
        vref_trip = measure.value_at(trip["time"], trip["v(xafe.vref)"], when)
        tap_trip = measure.value_at(trip["time"], trip["v(xafe.tap_a)"], when)
        vref = here["v(xafe.vref)"][-1]
        tap = here["v(xafe.tap_a)"][-1]
        print(f"| {name} | {when*1e6:.4f} | {vref:.7f} | {vref_trip:.7f} | {(vref - vref_trip)*1e6:+.2f} |"
              f" {(tap - tap_trip)*1e6:+.2f} |")
    return status


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        sys.exit(compare(sys.argv[2], sys.argv[3]))
    if len(sys.argv) == 1:
        sys.exit(settle())
    print(__doc__.strip(), file=sys.stderr)
    sys.exit(2)
