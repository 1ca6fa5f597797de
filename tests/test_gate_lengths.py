import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gate_lengths  # noqa: E402

CASE = Path(__file__).parent / "cases" / "gate_lengths.sp"


def devices():
    subckts = gate_lengths.read_subckts([CASE])
    return {name: (model, width, length) for name, model, _, width, length
            in gate_lengths.walk(subckts, "top", {}, "", [])}


def test_parameters_reach_the_devices():
    found = devices()
    assert found["x1.xm1"] == ("sg13_hv_nmos", pytest.approx(3e-6), pytest.approx(0.45e-6))
    assert found["x1.xm2"][1] == pytest.approx(6e-6)
    assert found["x2.xm1"][2] == pytest.approx(0.6e-6)
    assert found["x2.xm2"][1] == pytest.approx(2e-6)


def test_short_device_is_flagged(capsys, monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "case.sp").write_text(CASE.read_text())
    monkeypatch.chdir(tmp_path)
    gate_lengths.main(["top"])
    out = capsys.readouterr().out
    assert "short devices = 1" in out
    assert "x1.xm1" in out.split("short\n")[0]


def test_value_suffixes():
    assert gate_lengths.parse_value("0.5u", {}) == pytest.approx(0.5e-6)
    assert gate_lengths.parse_value("{2*w}", {"w": 1e-6}) == pytest.approx(2e-6)
    assert gate_lengths.parse_value("1meg", {}) == pytest.approx(1e6)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        gate_lengths.parse_value("{w*}", {"w": 1e-6})
    with pytest.raises(ValueError):
        gate_lengths.parse_value("{missing}", {})


def test_device_without_length_fails(tmp_path):
    case = tmp_path / "bad.sp"
    case.write_text(".subckt top a\nxm1 a a a a sg13_hv_nmos w=1u\n.ends\n")
    with pytest.raises(ValueError):
        gate_lengths.walk(gate_lengths.read_subckts([case]), "top", {}, "", [])
