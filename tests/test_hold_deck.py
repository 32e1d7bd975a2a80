"""The hold-mode windows' control script (benches/include/hold_windows.spice) in ngspice, on a
stub front end of resistors whose flag is a known function of the cell."""

import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
WINDOWS = os.path.join(ROOT, "benches", "include", "hold_windows.spice")

# taps at 0.5/1.60 and 0.5/1.68 of the cell, vref 0.5 V: the windows sit about 1.60 and 1.68 V
STUB = """* hold windows on a stub front end
.param vdd=1.2
.subckt kosdip_seq_dig clk rst_n strobe hold s7 s6 s5 s4 s3 s2 s1 s0 flag on sel latch cap busy
Ron on 0 10k
Rsel sel 0 10k
Rlat latch 0 10k
Rcap cap 0 10k
Rbsy busy 0 10k
.ends
.subckt kosdip_afe vbat vss vdd rst_n on sel latch cap flag flag_b trim4 trim3 trim2 trim1 trim0
Ra1 vbat tap_a 110k
Ra2 tap_a vss 50k
Rb1 vbat tap_b 118k
Rb2 tap_b vss 50k
Vref vref vss 0.5
Rlat latch_h vss 10k
Rsw vbat vbat_sw 10
Rsw2 vbat_sw vss 100k
{flag}
Rfb flag_b vss 10k
.ends
.include {windows}
.end
"""


def run(tmp_path, flag):
    deck = tmp_path / "hold.sp"
    deck.write_text(STUB.format(flag=flag, windows=os.path.abspath(WINDOWS)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_a_flag_that_never_sets_ends_the_deck_with_its_message(tmp_path):
    code, log = run(tmp_path, "Rflag flag vss 10k")
    assert code != 0
    assert "hold windows: the falling window ended without a toggle" in log
    assert not (tmp_path / "hold.dat").exists()


def test_a_flag_that_sets_reaches_the_rising_window(tmp_path):
    # a switch with hysteresis pulls the flag low: set below 1.59 V, clear above 1.675 V, and
    # cleared over the first 5 us as the deck's .ic clears the real flag
    code, log = run(tmp_path, "Rfl vdd flag 10k\nSfl flag vss ctl vss shyst\n"
                              "Vctl ctl vbat pwl(0 1 5u 1 6u 0)\n"
                              ".model shyst sw vt=1.6325 vh=0.0425 ron=1 roff=1g")
    assert code == 0, log[-2000:]
    assert "ended without a toggle" not in log
    rows = (tmp_path / "hold.dat").read_text().split("\n")
    assert len(rows) > 100
    # no file named after a threshold: the comparisons are comparisons, not redirections
    assert not (tmp_path / "0.6").exists()


def test_no_redirection_in_any_deck():
    # a let with > or < redirects in ngspice's control language (design review DR-23)
    found = []
    for folder in ("benches", "model"):
        for base, _, files in os.walk(os.path.join(ROOT, folder)):
            for file in files:
                if file.endswith((".sp", ".spice", ".py")):
                    for k, line in enumerate(open(os.path.join(base, file)), 1):
                        words = line.strip().lstrip("\"'")
                        if words.startswith("let ") and ("<" in words or ">" in words):
                            found.append(f"{file}:{k}")
    assert not found, found


def test_a_flag_set_before_the_falling_window_ends_the_deck_with_its_message(tmp_path):
    code, log = run(tmp_path, "Rflag flag vdd 10k")
    assert code != 0
    assert "hold windows: the flag is set before the falling window" in log
    assert not (tmp_path / "hold.dat").exists()
