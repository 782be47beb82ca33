import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POSTS = ["osc", "steady", "pulling", "c0_loop", "powerup", "phase_noise", "ringdown", "loop_margin", "kloop", "overtone"]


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


def steady_run(folder, name, current, slope, duty):
    f = 16.0605e6
    t = np.arange(0, 1.8e-6, 0.1e-9)
    motional = (current + slope * (t - 1.4e-6)) * np.cos(2 * np.pi * f * t)
    clock = np.where((t * f) % 1.0 < duty / 100, 1.2, 0.0)
    supply = np.full_like(t, -500e-6)
    branch = 0.01 * np.sin(2 * np.pi * f * t)
    tia = 0.5 + 0.1 * np.cos(2 * np.pi * f * t)
    gate = np.full_like(t, 0.8)
    drive = 0.6 + np.where((t * f) % 1.0 < 0.5, 0.006, -0.006)
    sense = 0.4 + 0.007 * np.cos(2 * np.pi * f * t)
    columns = [motional, clock, supply, branch, tia, gate, drive, sense]
    rows = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(folder / f"steady_{name}.txt", rows, fmt="%.10e")


def run_steady(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches/steady.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"})
    return done, dict(line.split(" = ") for line in done.stdout.splitlines())


@pytest.mark.parametrize("neighbour, current, slope, duty", [("low", 60e-6, 0.3, 48.0), ("high", 220e-6, -0.1, 52.0)])
def test_steady_interpolates_with_either_neighbour(tmp_path, neighbour, current, slope, duty):
    # middle at 130 uA falls at 0.1 A/s when the low run rises, and rises when the high run falls
    middle_slope = -0.1 if neighbour == "low" else 0.3
    steady_run(tmp_path, "middle", 130e-6, middle_slope, 50.0)
    steady_run(tmp_path, neighbour, current, slope, duty)
    done, figures = run_steady(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = 130e-6 + (current - 130e-6) * middle_slope / (middle_slope - slope)
    assert float(figures["current_ua"]) == pytest.approx(1e6 * expected, rel=0.01)
    share = middle_slope / (middle_slope - slope)
    assert float(figures["duty_pct"]) == pytest.approx(50.0 + share * (duty - 50.0), abs=0.1)
    assert float(figures["power_uw"]) == pytest.approx(600, rel=1e-3)
    assert f"slope_{neighbour}_ua_per_us" in figures and len([name for name in figures if name.startswith("slope_")]) == 2


def test_steady_interpolates_between_the_two_low_kicks(tmp_path):
    # both upper runs fall, so the equilibrium lies between the 30 and 60 uA kicks
    steady_run(tmp_path, "middle", 130e-6, -0.3, 50.0)
    steady_run(tmp_path, "low", 60e-6, -0.1, 46.0)
    steady_run(tmp_path, "lowest", 30e-6, 0.3, 44.0)
    done, figures = run_steady(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["current_ua"]) == pytest.approx(30 + 30 * 0.3 / 0.4, rel=0.01)
    assert float(figures["duty_pct"]) == pytest.approx(44.0 + 0.75 * 2.0, abs=0.1)
    assert float(figures["slope_lowest_ua_per_us"]) == pytest.approx(0.3, rel=0.05)


def test_steady_with_the_wrong_neighbour_fails(tmp_path):
    steady_run(tmp_path, "middle", 130e-6, 0.3, 50.0)
    steady_run(tmp_path, "low", 60e-6, 0.5, 48.0)
    done, figures = run_steady(tmp_path)
    assert done.returncode == 1 and "no two runs bracket" in done.stderr
    assert "current_ua" not in figures


def test_steady_with_the_middle_run_alone_fails(tmp_path):
    steady_run(tmp_path, "middle", 130e-6, -0.1, 50.0)
    done, figures = run_steady(tmp_path)
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not figures


def phi_check_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import phi_check
    return phi_check


def test_phi_check_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/phi_check.py")], capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and "signoff command bench" in done.stderr
    assert " = " not in done.stdout


def test_phi_check_without_results_fails(tmp_path):
    phi_check = phi_check_module()
    with pytest.raises(phi_check.xomeas.MeasureError, match="no such file"):
        phi_check.read_runs(tmp_path)
    with pytest.raises(phi_check.xomeas.MeasureError, match="no such file"):
        phi_check.settled_run(tmp_path)


COARSE = [(70e-6, 0.05, {"reactance": 0.0}), (120e-6, -0.1, {"reactance": -20.0}),
          (170e-6, -0.2, {"reactance": -28.0}), (230e-6, -0.4, {"reactance": -32.0})]


def test_settled_run_sets_the_closed_loop_phase():
    phi_check = phi_check_module()
    current, reactance = phi_check.closed_equilibrium(COARSE)
    assert current == pytest.approx(86.667e-6, rel=1e-4) and reactance == pytest.approx(-6.667, abs=1e-3)

    settled = (86.6e-6, 0.001, {"reactance": -9.3})
    current, reactance = phi_check.closed_equilibrium(COARSE, settled)
    assert current == pytest.approx(86.6e-6 + 0.001 / 0.101 * 33.4e-6, rel=1e-6)
    assert reactance == pytest.approx(-9.3 - 0.001 / 0.101 * 10.7, abs=1e-6)
    assert phi_check.closed_equilibrium(COARSE[::-1], settled) == (current, reactance)

    below = (90e-6, -0.002, {"reactance": -9.9})
    current, reactance = phi_check.closed_equilibrium(COARSE, below)
    assert 70e-6 < current < 90e-6 and -9.9 < reactance < -9.0


def test_settled_deck_sets_its_kick(tmp_path):
    phi_check = phi_check_module()
    deck = phi_check.settled_deck("* run at tt\n.temp 27\n.param vdd=1.2\n", str(tmp_path / "cells.spice"), 86.6e-6)
    assert ".param ipreset=8.66e-05" in deck and ".param ipreset=90u" not in deck
    assert f".include {ROOT / 'ip/figxtal.sp'}" in deck and "set num_threads=1" in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck

