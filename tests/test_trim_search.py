import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_search", ROOT / "benches" / "trim_search.py")
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)


def sweep(best, step=0.0808, offset=0.0):
    # gain error in % against code, falling by one trim step a code and crossing zero near `best`
    return {code: (best - code) * step + offset for code in range(16)}


def test_reads_figures_from_log():
    log = "No. of Data Rows : 11285\nbank_a_hi = 7.995929e-01\nerr_a_pct = 0.020375\n  err_b_pct =  0.0209895\n"
    figures = trim_search.read_figures(log)
    assert figures["err_a_pct"] == pytest.approx(0.020375)
    assert figures["err_b_pct"] == pytest.approx(0.0209895)
    assert figures["bank_a_hi"] == pytest.approx(0.7995929)


def test_skips_garbled_figures():
    figures = trim_search.read_figures("err_a_pct = nan?\nerr_b_pct =\ngain = 1.5 V\n")
    assert figures == {}


def test_best_code_of_a_known_sweep():
    assert trim_search.best_code(sweep(8)) == 8
    assert trim_search.best_code(sweep(3, offset=0.03)) == 3
    assert trim_search.best_code({code: abs(error) for code, error in sweep(11, offset=-0.03).items()}) == 11


def test_best_code_of_two_close_codes_in_both_orders():
    errors = sweep(8, offset=0.03)
    errors[8], errors[9] = 0.03, -0.05
    assert trim_search.best_code(errors) == 8
    errors[8], errors[9] = 0.05, -0.03
    assert trim_search.best_code(errors) == 9


def test_best_code_fails_on_a_missing_or_bad_code():
    errors = sweep(8)
    del errors[12]
    with pytest.raises(ValueError):
        trim_search.best_code(errors)
    errors = sweep(8)
    errors[4] = math.nan
    with pytest.raises(ValueError):
        trim_search.best_code(errors)


def test_held_codes():
    assert trim_search.held_codes(".param trim_a=7 trim_b=9\n") == (7, 9)
    with pytest.raises(ValueError):
        trim_search.held_codes(".param trim_a=7\n")
    with pytest.raises(ValueError):
        trim_search.held_codes(".param trim_a=7 trim_b=16\n")


def test_code_error_takes_the_worse_bank():
    assert trim_search.code_error((8, 8), (8, 8)) == 0
    assert trim_search.code_error((6, 9), (8, 8)) == 2
    assert trim_search.code_error((9, 6), (8, 8)) == 2
    assert trim_search.code_error((8, 11), (8, 8)) == 3


def test_deck_holds_the_code_and_the_signoff_files():
    template = "mdac_gain title\n.include $ROOT/spice/mdac_core.sp\n.include $ROOT/spice/trim_held.sp\n.control\nrun\n.endc\n"
    text = trim_search.deck(template, 5, "/run/header.spice", "/run/cells.spice", Path("/project"))
    assert ".param trim_a=5 trim_b=5" in text
    assert "trim_held" not in text
    assert ".include /project/spice/mdac_core.sp" in text
    assert text.index("/run/header.spice") < text.index("/run/cells.spice") < text.index("mdac_core")
    assert "mdac_gain title" not in text


def test_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main() != 0


def test_end_point_error_is_the_signed_mean():
    figures = {"gain_a_hi": 2.002, "gain_a_lo": 2.004, "gain_b_hi": 1.998, "gain_b_lo": 1.996}
    assert trim_search.end_point_error(figures, "a") == pytest.approx(0.15)
    assert trim_search.end_point_error(figures, "b") == pytest.approx(-0.15)
    with pytest.raises(KeyError):
        trim_search.end_point_error({"gain_a_hi": 2.0}, "a")
    with pytest.raises(ValueError):
        trim_search.end_point_error({"gain_a_hi": 2.0, "gain_a_lo": math.nan}, "a")


def test_next_code_follows_the_nominal_step():
    assert trim_search.next_code(8, 3 * 0.0808) == 11
    assert trim_search.next_code(8, -2 * 0.0808) == 6
    assert trim_search.next_code(8, 0.01) == 9
    assert trim_search.next_code(15, 0.01) == 14
    assert trim_search.next_code(8, 20.0) == 15


def test_interpolated_code_in_both_orders():
    errors = sweep(5.3)
    assert trim_search.interpolated_code((8, errors[8]), (6, errors[6])) == (5, pytest.approx(0.0808))
    assert trim_search.interpolated_code((6, errors[6]), (8, errors[8])) == (5, pytest.approx(0.0808))
    errors = sweep(10.6)
    assert trim_search.interpolated_code((8, errors[8]), (11, errors[11]))[0] == 11


def test_interpolated_code_fails_on_a_bad_pair():
    with pytest.raises(ValueError):
        trim_search.interpolated_code((8, 0.1), (8, 0.02))
    # a step of the wrong sign or size means the two runs do not belong together
    with pytest.raises(ValueError):
        trim_search.interpolated_code((8, 0.1), (9, 0.3))
    with pytest.raises(ValueError):
        trim_search.interpolated_code((8, 0.1), (9, 0.09))


def test_deck_from_the_real_gain_bench():
    template = (ROOT / "benches" / "mdac_gain.sp").read_text()
    text = trim_search.deck(template, 3, "/run/header.spice", "/run/cells.spice", Path("/project"), code_b=12)
    assert ".param trim_a=3 trim_b=12" in text
    assert "trim_held" not in text and "$ROOT" not in text
    assert text.count(".control\nset num_threads=1\n") == 1
    assert "err_a_pct" in text and "err_b_pct" in text
