import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_blocks  # noqa: E402

# a top level of three resistive blocks: load_a takes 3.3 mW and a 1 mA pulse of 50% duty from
# avdd from 10 ns on, load_b 1.65 mW from avdd and 1.2 mW from dvdd, the ladder 1 mA from vrefp to vrefn
CELLS = """\
.subckt load_a out avdd vss
ra avdd vss 3.3k
ia avdd vss pulse(0 1m 10n 1n 1n 49n 100n)
rout out vss 1k
.ends
.subckt load_b avdd dvdd vss
rb avdd vss 6.6k
rd dvdd vss 1.2k
.ends
.subckt ladder top bottom mid vss
r1 top mid 500
r2 mid bottom 500
.ends
"""

TOP = """\
.subckt top out mid vrefp vrefn avdd dvdd vss
* blocks
xa out avdd vss load_a
xb avdd dvdd vss load_b
xl vrefp vrefn mid vss ladder
cw out vss 10f
.ends
"""

DECK = """\
known blocks
.include cells.sp
.include top.sp
vavdd avdd 0 3.3
vdvdd dvdd 0 1.2
vrefp vrefp 0 2.15
vrefn vrefn 0 1.15
xtop out mid vrefp vrefn
+ avdd dvdd 0 top
.control
tran 1n 220n
.endc
.end
"""

EXPECTED_UW = {
    ("avdd", "load_a"): 3300 + 1650,
    ("avdd", "load_b"): 1650,
    ("dvdd", "load_b"): 1200,
    ("vrefp", "ladder"): 2150,
    ("vrefn", "ladder"): -1150,
}


def split(text=TOP):
    return power_blocks.split_supplies(text, name="top", new_name="top_blocks")


def known_deck(tmp_path, top=TOP, deck=DECK):
    subckt, ports, feeds = split(top)
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "top_blocks.sp").write_text(subckt)
    text = power_blocks.power_deck(deck, "top_blocks.sp", ports, feeds, window=(10e-9, 210e-9),
                                   include=".include top.sp", instance="xtop", name="top", new_name="top_blocks")
    return text, feeds


def test_every_supply_pin_gets_its_own_port():
    subckt, ports, feeds = split()
    lines = subckt.splitlines()
    assert lines[0] == (".subckt top_blocks out mid vrefp_ladder vrefn_ladder avdd_load_a avdd_load_b "
                        "dvdd_load_b vss")
    assert "xa out avdd_load_a vss load_a" in lines
    assert "xb avdd_load_b dvdd_load_b vss load_b" in lines
    assert "xl vrefp_ladder vrefn_ladder mid vss ladder" in lines
    assert "cw out vss 10f" in lines
    assert ports == ["out", "mid", "vrefp", "vrefn", "avdd", "dvdd", "vss"]
    assert feeds == [("vrefp", "ladder"), ("vrefn", "ladder"), ("avdd", "load_a"), ("avdd", "load_b"),
                     ("dvdd", "load_b")]


def test_known_powers(tmp_path):
    text, feeds = known_deck(tmp_path)
    (tmp_path / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    feed_uw, blocks = power_blocks.block_powers(power_blocks.read_figures(run.stdout), feeds)
    for feed, expected in EXPECTED_UW.items():
        assert feed_uw[feed] == pytest.approx(expected, rel=0.002), feed
    assert blocks["ladder"] == pytest.approx(1000, rel=0.01)
    assert blocks["load_b"] == pytest.approx(2850, rel=0.01)


def test_device_on_a_supply_fails():
    with pytest.raises(power_blocks.PowerError, match="outside every block"):
        split(TOP.replace("cw out vss 10f", "cw avdd vss 10f"))


@pytest.mark.parametrize("top", [
    TOP.replace(" dvdd vss\n* blocks", " vss\n* blocks"),
    TOP.replace(".ends\n", ""),
    TOP.replace("xb avdd dvdd vss load_b\n", "xb avdd vss load_b\n"),
])
def test_garbled_top_level_fails(top):
    with pytest.raises(power_blocks.PowerError):
        split(top)


@pytest.mark.parametrize("deck", [
    DECK.replace(".include top.sp\n", ""),
    DECK.replace("+ avdd dvdd 0 top", "+ avdd 0 top"),
    DECK.replace("0 top\n", "0 other\n"),
    DECK.replace(".endc\n", ""),
])
def test_garbled_deck_fails(tmp_path, deck):
    with pytest.raises(power_blocks.PowerError):
        known_deck(tmp_path, deck=deck)


def test_missing_figure_fails():
    _, _, feeds = split()
    figures = {f"{cell}_{supply}_uw": 1.0 for supply, cell in feeds}
    del figures["load_b_dvdd_uw"]
    with pytest.raises(power_blocks.PowerError, match="dvdd of load_b"):
        power_blocks.block_powers(figures, feeds)
