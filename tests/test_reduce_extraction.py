import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import reduce_extraction as reduce  # noqa: E402

CASES = Path(__file__).parent / "cases"


def reduced(lines=None):
    lines = lines or (CASES / "extraction_good.spice").read_text().splitlines()
    return reduce.reduce_netlist(lines)


def devices(lines):
    return {line.split()[0]: reduce.split_device(line) for line in lines if line.startswith("X")}


def capacitors(lines):
    found = {}
    for line in lines:
        if line.startswith("C"):
            _, a, b, value = line.split()
            found[tuple(sorted((a, b)))] = reduce.parse_number(value)
    return found


def test_fingers_merge_with_mean_junctions():
    _, nodes, model, params = devices(reduced())["X0"]
    assert params["m"] == "2" and model == "sg13_lv_nmos"
    drain, gate, source, bulk = nodes
    assert gate == "a" and bulk == "vss" and {drain, source} == {"y", "vss"}
    at_y, at_vss = ("ad", "as") if drain == "y" else ("as", "ad")
    assert reduce.parse_number(params[at_y]) == pytest.approx(0.3e-12)
    assert reduce.parse_number(params[at_vss]) == pytest.approx(0.25e-12)


def test_other_gate_stays_and_shorted_dummy_goes():
    found = devices(reduced())
    assert found["X2"][3]["m"] == "1" and found["X2"][1][1] == "b"
    assert "X1" not in found and "X3" not in found
    assert found["X4"][2] == "cap_cmim"


def test_order_of_fingers_does_not_matter():
    lines = (CASES / "extraction_good.spice").read_text().splitlines()
    for order in (lines, lines[:3] + [lines[4], lines[3]] + lines[5:]):
        merged = [device for device in devices(reduced(order)).values() if device[1][1] == "a"]
        assert len(merged) == 1
        _, (drain, _, _, _), _, params = merged[0]
        at_y, at_vss = ("ad", "as") if drain == "y" else ("as", "ad")
        assert reduce.parse_number(params[at_y]) == pytest.approx(0.3e-12)
        assert reduce.parse_number(params[at_vss]) == pytest.approx(0.25e-12)


def test_floating_conductor_becomes_series_capacitance():
    lines = reduced()
    caps = capacitors(lines)
    assert caps[("a", "y")] == pytest.approx(0.5e-15 + 1e-15)
    assert all("f" not in pair for pair in caps) and not any(line.startswith("Rfloat") for line in lines)
    assert caps[("p", "vss")] == pytest.approx(1e-15) and caps[("vss", "y")] == pytest.approx(1.5e-15)
    assert "R0 b y 1k" in lines and lines[-1] == ".ends cell"


def test_garbled_missing_and_unclosed_fail(tmp_path):
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist((CASES / "extraction_garbled.spice").read_text().splitlines())
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist([".subckt cell a", "X0 a a a b sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=1u"])
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist([".subckt cell a", "+ w=1u", ".ends"])
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist([".subckt cell a b", "C0 a b", ".ends"])
    run = subprocess.run([sys.executable, str(TOOLS / "reduce_extraction.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True)
    assert run.returncode != 0
