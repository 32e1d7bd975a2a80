"""The trip and decide benches as commands: each deck runs with the sign-off's header and
netlist, once more from t = 0 at a tighter tolerance if ngspice stops it, and benches/post.py
reads its tables.

Run by the sign-off tool as a command bench, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Prints "name = value" lines."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model.bench import BenchError, run_recovering  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

BENCHES = {"trip": ("trip.sp", post.trip), "decide": ("decide.sp", post.decide)}
DONE = "hold: done"
# ngspice's own count of the run's work, printed with the figures
STATISTICS = {"Accepted timepoints": "points", "Rejected timepoints": "rejected_points",
              "Total iterations": "iterations", "Transient load time": "load_s",
              "Transient analysis time": "transient_s"}
TABLES = ["hold.dat"] + [case[0] for case in post.DECIDE_CASES]


def deck(template, header, netlist, scale):
    """The bench's deck with the header and netlist included after its title, each
    `.include $ROOT/...` inlined with $ROOT filled (the sequencer's d_cosim path holds it), and
    the end marked in the log."""
    with open(os.path.join(ROOT, "benches", template)) as f:
        lines = f.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if fields[:1] == [".include"] and fields[1].startswith("$ROOT/"):
            with open(os.path.join(ROOT, fields[1][len("$ROOT/"):])) as f:
                out += f.read().replace("$ROOT", ROOT).splitlines()
        elif fields[:1] == [".end"]:
            break
        else:
            out.append(line)
    if scale is not None:
        out.append(f".param ramp_scale={scale:g}")
    out += [".control", "rusage all", f'echo "{DONE}"', ".endc", ".end"]
    return "\n".join(out) + "\n"


def statistics(log):
    out = []
    for label, name in STATISTICS.items():
        found = re.findall(rf"^{label}(?: \(seconds\))? = (\S+)", log, re.M)
        if not found:
            raise BenchError(f"the log has no '{label}' line")
        out.append((name, float(found[-1])))
    return out


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: hold.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as e:
        print(f"{argv[1]} bench: {e.args[0]} is not set", file=sys.stderr)
        return 2
    template, figures = BENCHES[argv[1]]
    try:
        scale = os.environ.get("SIGNOFF_RAMP_SCALE")
        scale = None if scale is None else float(scale)
        if scale is not None and not 0 < scale <= 4:
            raise BenchError(f"ramp_scale {scale:g} is outside 0 to 4")
        for table in TABLES:
            if os.path.exists(os.path.join(folder, table)):
                os.remove(os.path.join(folder, table))
        with open(os.path.join(folder, template), "w") as f:
            f.write(deck(template, header, netlist, scale))
        log, reruns = run_recovering(folder, template, f"{argv[1]}.log", DONE, header)
        values = list(figures(folder).items()) + [("reruns", reruns)] + statistics(log)
    except (BenchError, measure.MeasureError, OSError, ValueError) as e:
        print(f"{argv[1]} bench: {e}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
