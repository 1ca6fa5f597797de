import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def merged(tmp_path):
    out = tmp_path / "merged.spice"
    sys.argv = ["merge_fingers.py", str(CASE), str(out)]
    merge_fingers.main()
    return [line.split() for line in out.read_text().splitlines() if line and not line.startswith("*")]


def test_fingers_become_one_device(tmp_path):
    lines = merged(tmp_path)
    pmos = [words for words in lines if "sg13_hv_pmos" in words]
    assert len(pmos) == 1
    params = dict(word.split("=") for word in pmos[0][6:])
    assert pmos[0][1:5] == ["a", "g", "out", "vdd"]
    assert float(params["w"]) == pytest.approx(6e-6)
    assert params["ng"] == "3"


def test_areas_follow_their_terminal(tmp_path):
    pmos = next(words for words in merged(tmp_path) if "sg13_hv_pmos" in words)
    params = dict(word.split("=") for word in pmos[6:])
    # drain on a: as of X0 and X2, ad of X1
    assert float(params["ad"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert float(params["as"]) == pytest.approx(1e-12 + 5e-12 + 1e-12)
    assert float(params["pd"]) == pytest.approx(8e-6 + 6e-6 + 8e-6)
    assert float(params["ps"]) == pytest.approx(4e-6 + 10e-6 + 4e-6)


def test_other_elements_are_kept(tmp_path):
    lines = merged(tmp_path)
    assert any("sg13_hv_nmos" in words for words in lines)
    assert ["X4", "out", "b", "cap_cmim", "l=10u", "w=10u"] in lines
    assert ["Cw0", "out", "a", "1.5e-15"] in lines


def test_multiplied_device_is_refused(tmp_path):
    case = tmp_path / "m.spice"
    case.write_text(".subckt c a g b\nX0 a g b b sg13_hv_nmos w=1u l=1u m=2\n.ends c\n")
    sys.argv = ["merge_fingers.py", str(case), str(tmp_path / "out.spice")]
    with pytest.raises(ValueError):
        merge_fingers.main()


def test_file_without_transistors_fails(tmp_path):
    case = tmp_path / "empty.spice"
    case.write_text(".subckt c a b\nCw0 a b 1e-15\n.ends c\n")
    sys.argv = ["merge_fingers.py", str(case), str(tmp_path / "out.spice")]
    with pytest.raises(SystemExit):
        merge_fingers.main()
