import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_delay", ROOT / "sizing" / "logic_delay.py")
logic_delay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_delay)


def inverter_values(edge_of_width):
    # every inverter case, with 10-90% edges set by its nmos width only
    values = {}
    for name, wn, ratio, load in logic_delay.inverter_cases():
        edge = edge_of_width(wn) * load / 150
        values.update({f"{name}_dr": 0.2e-9, f"{name}_df": 0.3e-9,
                       f"{name}_tr": edge * 1e-9, f"{name}_tf": edge * 1e-9})
    return values


def shifter_values(delay_of_case):
    values = {}
    for name, wn, lp in logic_delay.shift_cases():
        rise, fall = delay_of_case(wn, lp)
        values.update({f"{name}_dr": rise * 1e-9, f"{name}_df": fall * 1e-9,
                       f"{name}_tr": 0.3e-9, f"{name}_tf": 0.3e-9})
    return values


def test_reads_measurements_from_ngspice_output():
    text = ("No. of Data Rows : 6412\n"
            "inv_2_3_150_dr      =  3.910000e-10 targ=  2.400000e-09 trig=  2.000000e-09\n"
            "  ls_2_1_df = 2.086e-09\n"
            ".meas tran skipped = 1\n")
    values = logic_delay.parse_measures(text)
    assert values["inv_2_3_150_dr"] == pytest.approx(0.391e-9)
    assert values["ls_2_1_df"] == pytest.approx(2.086e-9)
    assert "skipped" not in values


def test_output_without_measurements_fails():
    with pytest.raises(ValueError):
        logic_delay.parse_measures("Error: no such vector\ninv_1_dr = failed\n")


def test_missing_edge_fails():
    values = {"inv_1_3_150_dr": 1e-9, "inv_1_3_150_df": 1e-9, "inv_1_3_150_tr": 1e-9}
    with pytest.raises(KeyError):
        logic_delay.edges(values, "inv_1_3_150")


def test_driver_is_the_smallest_that_meets_the_edge():
    # an edge of 1.2 ns at 1 um, halving with every doubling of width
    values = inverter_values(lambda wn: 1.2 / wn)
    wn, ratio, rise, fall = logic_delay.pick_driver(values, edge_limit=0.7)
    assert wn == 2.0
    assert rise == pytest.approx(0.6)


def test_driver_fails_when_no_width_is_fast_enough():
    values = inverter_values(lambda wn: 10.0)
    with pytest.raises(ValueError):
        logic_delay.pick_driver(values, edge_limit=0.7)


def test_shifter_takes_the_worst_corner_in_either_order():
    fast = shifter_values(lambda wn, lp: (1.0 / wn, 1.5 / wn))
    slow = shifter_values(lambda wn, lp: (2.0 / wn, 4.6 / wn))
    for corners in ([fast, slow], [slow, fast]):
        wn, lp, worst = logic_delay.pick_shifter(corners, limit=2.5)
        assert wn == 2.0
        assert worst == pytest.approx(2.3)


def test_interpolates_the_resistor_length():
    values = {}
    for name, kind, length in logic_delay.rc_cases():
        delay = 0.5 + 0.01 * length
        values.update({f"{name}_dr": delay * 1e-9, f"{name}_df": 0.3e-9,
                       f"{name}_tr": 0.2e-9, f"{name}_tf": 0.2e-9})
    assert logic_delay.interpolate_length(values, 1.1, "gap") == pytest.approx(60.0)
    with pytest.raises(ValueError):
        logic_delay.interpolate_length(values, 9.0, "gap")


def test_strobe_element_rises_through_gates_and_releases_through_the_resistor():
    deck = logic_delay.build_deck("tt").splitlines()
    pull_down = [line for line in deck if line.startswith("xn_strobe_20 ")]
    release = [line for line in deck if line.startswith("xru_strobe_20 ")]
    assert pull_down == [f"xn_strobe_20 n_strobe_20 in 0 0 sg13_hv_nmos "
                         f"w={logic_delay.STROBE_PULL_DOWN_WN:g}u l={logic_delay.LN}u"]
    assert release and "l=20u" in release[0]
    assert not any(line.startswith("xr_strobe_") for line in deck)


def test_release_length_comes_from_the_falling_edge_of_the_strobe_element():
    # rise fixed by the gates, release growing with the resistor
    values = {}
    for name, kind, length in logic_delay.rc_cases():
        values.update({f"{name}_dr": 1.1e-9, f"{name}_df": (1.0 + 0.02 * length) * 1e-9,
                       f"{name}_tr": 0.2e-9, f"{name}_tf": 0.2e-9})
    assert logic_delay.interpolate_length(values, 5.0, "strobe", edge=1) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        logic_delay.interpolate_length(values, 1.1, "strobe", edge=0)
