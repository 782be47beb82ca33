import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POSTS = ["osc", "steady", "pulling", "phi_check", "c0_loop", "powerup", "phase_noise", "ringdown", "loop_margin", "kloop"]


ARGUMENTS = {"loop_margin": ["tia_loop.txt"]}


@pytest.mark.parametrize("bench", POSTS)
def test_post_without_results_fails(bench, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py"), *ARGUMENTS.get(bench, [])],
                          capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert " = " not in done.stdout


def drive(folder, amplitude):
    t = np.linspace(0, 2e-6, 40001)
    values = 0.2 + amplitude * np.cos(2 * np.pi * 16.0606e6 * t)
    (folder / "phase_noise_drive.txt").write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, values)))


def test_phase_noise_with_a_garbled_value_fails(tmp_path):
    drive(tmp_path, 0.0127)
    (tmp_path / "phase_noise.txt").write_text(
        "admittance_re = 0.0067\nadmittance_im = -0.0007\nseries_noise = 1e-9\noutput_1k = 1x-8\noutput_1meg = 1e-9\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/phase_noise.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and "measurement failed" in done.stderr


def test_phase_noise_known_answer(tmp_path):
    rn, kelvin, rtot = 6.14, 300.15, 100.0
    series = (4 * 1.380649e-23 * kelvin * rn) ** 0.5
    drive(tmp_path, 0.0127)
    (tmp_path / "phase_noise.txt").write_text(
        f"admittance_re = {1 / rtot}\nadmittance_im = 0\nseries_noise = {series}\n"
        "output_1k = 1e-9\noutput_1meg = 1e-9\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/phase_noise.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert abs(float(figures["noise_factor_db"])) < 0.01
    assert float(figures["flicker_corner_hz"]) == 0
    assert abs(float(figures["rtot_ohm"]) - rtot) < 1e-6
    assert abs(float(figures["drive_fundamental_mv"]) - 12.7) < 0.05
    expected = 10 * np.log10(2 * 1.380649e-23 * kelvin / (rn * (0.0127 / rtot) ** 2 / 2))
    expected += 10 * np.log10(1 + (16.0606e6 / (2 * 2 * np.pi * 16.0606e6 * 16.99e-3 / rtot * 1e3)) ** 2)
    assert abs(float(figures["l1k_dbc_hz"]) - expected) < 0.05


def test_spread_deck_sets_each_point(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import pulling_spread

    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = pulling_spread.deck_for(1.08, -40)
    assert ".temp -40" in deck and ".param vdd=1.08" in deck
    assert ".temp 27" not in deck and ".param vdd=1.2\n" not in deck
    assert ".include ip/figxtal.sp" in (ROOT / "benches/pulling.sp").read_text()
    assert f".include {ROOT / 'ip/figxtal.sp'}" in deck
    assert f".include {ROOT / 'benches/xtal.sp'}" in deck
    assert "xo_tia.sp" not in deck and "\n.include benches/" not in deck

    header.write_text("* run at tt\n.lib models mos_tt\n")
    with pytest.raises(pulling_spread.xomeas.MeasureError):
        pulling_spread.deck_for(1.08, -40)


def test_loop_margin_needs_its_file_name(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/loop_margin.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and "give the loop-gain file" in done.stderr


def test_loop_margin_refuses_a_garbled_second_loop(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/loop_margin.py"), "loop.txt", "neut"],
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and "give another loop as NAME=FILE" in done.stderr
