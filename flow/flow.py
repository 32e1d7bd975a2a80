#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SUBPATH = os.path.join("ihp-sg13g2", "kosdip_seq", "base")
KIT_MACROS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "macros")

# space between Metal1 to Metal5 fill squares, in um
# The kit's defaults (1.5 and 2.0) leave Metal1 to Metal3 below their 35 % minimum on this
# block. Its filler dialog takes any value down to 0.42, but batch mode keeps the defaults.
FILL_SPACE = 0.8


class FlowError(Exception):
    pass


def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log_path}")


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


# figures

def route_violations(path):
    """Markers in the detailed router's report; an empty report is a clean route."""
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"unreadable router report {path}")
    return count


def antenna_violations(path):
    """Nets that break the antenna rule, from the route log's last check_antennas."""
    found = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", read_text(path))
    if not found:
        raise FlowError(f"no antenna check in {path}")
    return int(found[-1])


def drc_markers(path):
    """Items in a KLayout report database, by rule."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"unreadable DRC report {path}: {error}")
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"no items in DRC report {path}")
    rules = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"marker without a rule in DRC report {path}")
        rules[rule] = rules.get(rule, 0) + 1
    return rules


def metal_filler(text, space):
    """The kit's metal filler with each layer's default fill space set to space."""
    pattern = r"('distance_m([1-5])'\s*=>\s*)[0-9.]+"
    if space < 0.42:
        raise FlowError(f"fill space {space} um is below the 0.42 um of M1Fil.b to M5Fil.b")
    layers = sorted(number for _, number in re.findall(pattern, text))
    if layers != ["1", "2", "3", "4", "5"]:
        raise FlowError("no default fill space for each of Metal1 to Metal5 in the kit's metal filler")
    return re.sub(pattern, rf"\g<1>{space}", text)


def worst_slack(text):
    """Worst of the setup and hold slack that slack.tcl prints, in ns."""
    values = {}
    for name in ("setup", "hold"):
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no {name} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} slack '{found[0]}'")
        # an unconstrained design reports a slack of about 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} slack {found[0]} has no path behind it")
        values[name] = value
    return values["setup"], values["hold"], min(values.values())


def rounded_down(value):
    """Slack in ns to 1 ps, never rounded up past zero."""
    return f"{math.floor(value * 1000) / 1000:.3f}"


def check_clean(path):
    text = read_text(path).strip()
    if text:
        raise FlowError(f"timing setup is not clean, see {path}")


# steps

def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow")
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not os.path.isdir(pdk_root):
        raise FlowError("PDK_ROOT is not set to the kit")
    kit_macros = os.path.join(pdk_root, KIT_MACROS)

    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(out, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    results = os.path.join(work, "results", SUBPATH)
    reports = os.path.join(work, "reports", SUBPATH)
    logs = os.path.join(work, "logs", SUBPATH)

    # the outer make's flags must not reach the flow's own make
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # stock flow to a routed block
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
         "finish"], os.path.join(out, "orfs.log"), env)

    # kit fill on the final GDS, metal from a run-time copy with the fill space set
    metal_macro = os.path.join(out, "sg13g2_filler_Metal.lym")
    with open(metal_macro, "w") as handle:
        handle.write(metal_filler(read_text(os.path.join(kit_macros, "sg13g2_filler_Metal.lym")),
                                  FILL_SPACE))
    macros = [os.path.join(kit_macros, "sg13g2_filler_ActGatP.lym"), metal_macro,
              os.path.join(kit_macros, "sg13g2_filler_TopMetal.lym")]
    filled = os.path.join(results, "6_filled.gds")
    run(["klayout", "-b", "-r", os.path.join(FLOW, "fill.py"), "-rd", f"macros={','.join(macros)}",
         "-rd", f"out_gds={filled}", os.path.join(results, "6_final.gds")],
        os.path.join(out, "fill.log"), env)

    # the kit's minimal DRC deck on the filled GDS, density rules included
    drc_report = os.path.join(reports, "6_drc.lyrdb")
    run(["klayout", "-b", "-zz", "-r", os.path.join(platform, "drc", "sg13g2_minimal.lydrc"),
         "-rd", f"in_gds={filled}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=true", "-rd", "threads=1"], os.path.join(out, "drc.log"), env)

    # slack, one corner at a time
    slack = {}
    for corner, lib in CORNER_LIBS.items():
        corner_env = dict(env, CORNER_LIB=os.path.join(platform, "lib", lib),
                          RESULTS_DIR=results, SDC=os.path.join(FLOW, "kosdip_seq.sdc"),
                          CHECK_FILE=os.path.join(out, f"check_{corner}.txt"),
                          PATH_FILE=os.path.join(out, f"paths_{corner}.txt"))
        log_path = os.path.join(out, f"slack_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             os.path.join(FLOW, "slack.tcl")], log_path, corner_env)
        check_clean(corner_env["CHECK_FILE"])
        slack[corner] = worst_slack(read_text(log_path))

    routed = route_violations(os.path.join(reports, "5_route_drc.rpt"))
    antenna = antenna_violations(os.path.join(logs, "5_2_route.log"))
    rules = drc_markers(drc_report)
    drc = sum(rules.values())

    for corner, (setup, hold, _) in slack.items():
        print(f"{corner} corner: setup {rounded_down(setup)} ns, hold {rounded_down(hold)} ns")
    print(f"router markers {routed}, antenna nets {antenna}, KLayout markers {drc}")
    for rule, count in sorted(rules.items()):
        print(f"KLayout rule {rule}: {count}")
    print(f"slack_slow_ns = {rounded_down(slack['slow'][2])}")
    print(f"slack_fast_ns = {rounded_down(slack['fast'][2])}")
    print(f"violations = {routed + antenna + drc}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
