"""The rerun after a collapsed time step (model.bench.run_recovering), with a stand-in for
ngspice on PATH that stops a deck unless it holds the rerun's options."""

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.bench import FAST_OPTIONS, RERUN_OPTIONS, BenchError, run_recovering  # noqa: E402

STOP = ("doAnalyses: TRAN:  Timestep too small; time = 0.000197515, timestep = 1.25e-20: "
        "trouble with xafe.xbg.x264-instance qnpn13g2")

STAND_IN = """#!/bin/sh
deck="$2"
if [ -n "$STOP_ALWAYS" ] || ! grep -q '^.options {options}$' "$deck"; then
  echo "{stop}" >&2
  echo "tran simulation(s) aborted" >&2
fi
# the control script goes on after an abandoned transient, as the model deck's does
echo "bench: done"
exit 0
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text(STAND_IN.format(options=RERUN_OPTIONS, stop=STOP))
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("STOP_ALWAYS", raising=False)
    run = tmp_path / "run"
    run.mkdir()
    (run / "bench.sp").write_text(f"* bench\n.include /x/header.spice\n{FAST_OPTIONS}\n.include /x/netlist.spice\n"
                                  ".control\noption xtrtol=7\ntran 1u 10u\noption xtrtol=1\n.endc\n.end\n")
    return run


def test_a_stopped_run_is_run_again_from_the_start(folder, capsys):
    text, reruns = run_recovering(str(folder), "bench.sp", "bench.log", "bench: done", "/x/header.spice")
    assert reruns == 1 and "bench: done" in text
    lines = (folder / "bench.sp").read_text().splitlines()
    assert lines[1:4] == [".include /x/header.spice", f".options {RERUN_OPTIONS}", ".include /x/netlist.spice"]
    assert lines[4:7] == [".control", "tran 1u 10u", "option xtrtol=1"]
    assert FAST_OPTIONS in (folder / "bench.stopped.sp").read_text()
    assert "Timestep too small" in (folder / "bench.stopped.err").read_text()
    assert (folder / "bench.stopped.sp").exists()
    note = capsys.readouterr().out
    assert "197.5150 us" in note and "xafe.xbg.x264-instance" in note and RERUN_OPTIONS in note


def test_a_run_that_goes_through_is_not_repeated(folder):
    (folder / "bench.sp").write_text(f"* bench\n.include /x/header.spice\n.options {RERUN_OPTIONS}\n.end\n")
    _, reruns = run_recovering(str(folder), "bench.sp", "bench.log", "bench: done", "/x/header.spice")
    assert reruns == 0 and not (folder / "bench.stopped.err").exists()


def test_a_rerun_that_stops_again_fails(folder, monkeypatch):
    monkeypatch.setenv("STOP_ALWAYS", "1")
    with pytest.raises(BenchError, match="and the rerun with"):
        run_recovering(str(folder), "bench.sp", "bench.log", "bench: done", "/x/header.spice")


def test_a_deck_without_the_header_is_not_rerun(folder):
    (folder / "bench.sp").write_text("* bench\n.end\n")
    with pytest.raises(BenchError, match="no single .include"):
        run_recovering(str(folder), "bench.sp", "bench.log", "bench: done", "/x/header.spice")
