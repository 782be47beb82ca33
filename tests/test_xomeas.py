import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas  # noqa: E402

F = 16.0606e6
CASES = Path(__file__).parent / "cases"


def sines(lead_deg, amplitude=0.1, periods=20, points=400):
    t = np.linspace(0, periods / F, periods * points + 1)
    reference = amplitude * np.cos(2 * math.pi * F * t)
    signal = 2 * amplitude * np.cos(2 * math.pi * F * t + math.radians(lead_deg))
    return t, reference, signal


def square(duty, periods=20, points=400, delay=0.0):
    t = np.linspace(0, periods / F, periods * points + 1)
    share = ((t - delay) * F) % 1.0
    return t, np.where(share < duty, 1.2, 0.0)


def test_phase_two_degrees_both_orders():
    t, a, b = sines(2.0)
    assert xomeas.phase_lead_deg(a, b, t, F) == pytest.approx(2.0, abs=0.01)
    assert xomeas.phase_lead_deg(b, a, t, F) == pytest.approx(-2.0, abs=0.01)


def test_fundamental_amplitude_not_doubled():
    t, a, b = sines(0.0)
    assert abs(xomeas.fundamental(t, a, F)) == pytest.approx(0.1, rel=1e-3)
    assert abs(xomeas.fundamental(t, b, F)) == pytest.approx(0.2, rel=1e-3)


def test_fundamental_of_square_wave():
    t, y = square(0.5)
    assert abs(xomeas.fundamental(t, y, F)) == pytest.approx(4 / math.pi * 0.6, rel=2e-3)


def test_phase_needs_a_signal():
    t, a, _ = sines(0.0)
    with pytest.raises(xomeas.MeasureError):
        xomeas.phase_lead_deg(a, np.zeros_like(a), t, F)


def test_window_outside_record_fails():
    t, a, _ = sines(0.0, periods=4)
    with pytest.raises(xomeas.MeasureError):
        xomeas.fundamental(t, a, F, periods=8)


def test_frequency_and_duty():
    t, y = square(0.3)
    assert xomeas.frequency(t, y, 0.6) == pytest.approx(F, rel=1e-6)
    assert xomeas.duty_pct(t, y, 0.6) == pytest.approx(30.0, abs=0.2)
    assert xomeas.duty_pct(t, 1.2 - y, 0.6) == pytest.approx(70.0, abs=0.2)


def test_duty_needs_edges():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(xomeas.MeasureError):
        xomeas.duty_pct(t, np.zeros_like(t), 0.6)


def test_growth_and_slope():
    t = np.linspace(0, 2e-6, 200001)
    amplitude = 1e-4 * (1 + 0.1 * t / 2e-6)
    y = amplitude * np.sin(2 * math.pi * F * t)
    growth = xomeas.growth_pct(t, y, F, 0, 2e-6)
    assert 8.0 < growth < 10.5
    mean, slope = xomeas.envelope_slope(t, y, F, 0, 2e-6)
    assert slope == pytest.approx(1e-5 / 2e-6, rel=0.02)
    falling = 1e-4 * (1 - 0.1 * t / 2e-6) * np.sin(2 * math.pi * F * t)
    assert -10.5 < xomeas.growth_pct(t, falling, F, 0, 2e-6) < -8.0


def test_equilibrium_both_orders():
    below = (0.8, 2.0, {"duty_pct": 49.0})
    above = (1.2, -6.0, {"duty_pct": 53.0})
    for points in ([below, above], [above, below]):
        amplitude, figures = xomeas.equilibrium(points)
        assert amplitude == pytest.approx(0.9)
        assert figures["duty_pct"] == pytest.approx(50.0)


def test_equilibrium_needs_bracket():
    with pytest.raises(xomeas.MeasureError):
        xomeas.equilibrium([(0.8, 2.0, {}), (1.2, 1.0, {})])
    with pytest.raises(xomeas.MeasureError):
        xomeas.equilibrium([(0.8, 2.0, {})])


def test_rtot_from_dx():
    dx = 3.43
    change = math.degrees(math.atan(dx / 100.0))
    assert xomeas.rtot_from_dx(1.0, 1.0 - change, dx) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(xomeas.MeasureError):
        xomeas.rtot_from_dx(1.0 - change, 1.0, dx)


def test_signed_ppm_scale_and_sign():
    phi = math.degrees(math.atan(2 * 2 * math.pi * xomeas.F_SERIES * xomeas.LN_BASE * 1e-6 / 100.0))
    assert xomeas.signed_ppm(phi, 100.0) == pytest.approx(1.0, rel=1e-9)
    assert xomeas.signed_ppm(-phi, 100.0) == pytest.approx(-1.0, rel=1e-9)
    assert xomeas.signed_ppm(phi, 200.0) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(xomeas.MeasureError):
        xomeas.signed_ppm(phi, 0.0)


def test_spread_both_orders():
    names = ["a", "b", "c"]
    assert xomeas.spread({"a": 1.5, "b": 0.0, "c": -1.5}, names) == pytest.approx(3.0)
    assert xomeas.spread({"a": -1.5, "b": 0.0, "c": 1.5}, names) == pytest.approx(3.0)


def test_spread_missing_or_nan_fails():
    with pytest.raises(xomeas.MeasureError):
        xomeas.spread({"a": 1.5, "b": 0.0}, ["a", "b", "c"])
    with pytest.raises(xomeas.MeasureError):
        xomeas.spread({"a": 1.5, "b": float("nan"), "c": 0.0}, ["a", "b", "c"])


def test_leeson_known_answers():
    assert xomeas.leeson_dbc_hz(1e3, 5e-6, 2.79e5) == pytest.approx(-147.8, abs=0.05)
    assert xomeas.leeson_dbc_hz(1.0, 5e-6, 2.79e5) == pytest.approx(-118.6, abs=0.05)
    assert xomeas.leeson_dbc_hz(1e3, 5e-6, 2.79e5, noise_factor_db=3.0) == pytest.approx(-144.8, abs=0.05)
    with pytest.raises(xomeas.MeasureError):
        xomeas.leeson_dbc_hz(1e3, 0.0, 2.79e5)


def test_read_wrdata_good_missing_and_garbled():
    t, (a, b) = xomeas.read_wrdata(CASES / "wrdata_good.txt", 2)
    assert len(t) == 20 and b[3] == pytest.approx(-0.3)
    with pytest.raises(xomeas.MeasureError):
        xomeas.read_wrdata(CASES / "no_such_file.txt", 2)
    with pytest.raises(xomeas.MeasureError):
        xomeas.read_wrdata(CASES / "wrdata_garbled.txt", 2)
    with pytest.raises(xomeas.MeasureError):
        xomeas.read_wrdata(CASES / "wrdata_good.txt", 3)


def loop(frequency, crossings):
    """A loop phase that falls from +90 through 0 and -360 degrees at the given frequencies."""
    position = np.log10(frequency)
    first, second = np.log10(crossings)
    degrees = np.interp(position, [position[0], first, second], [90.0, 0.0, -360.0])
    return np.radians(degrees)


def test_worst_at_zero_phase_picks_the_larger_crossing_both_orders():
    frequency = np.logspace(6, 10, 401)
    phase = loop(frequency, (1e8, 1e9))
    for first, second in ((-3.0, -12.0), (-12.0, -3.0)):
        magnitude_db = np.where(frequency < 3e8, first, second)
        gain = 10 ** (magnitude_db / 20) * np.exp(1j * phase)
        assert xomeas.worst_at_zero_phase_db(frequency, gain) == pytest.approx(-3.0, abs=0.01)


def test_worst_at_zero_phase_reads_magnitude_not_twice():
    frequency = np.logspace(6, 10, 401)
    gain = 0.25 * np.exp(1j * loop(frequency, (1e8, 1e9)))
    assert xomeas.worst_at_zero_phase_db(frequency, gain) == pytest.approx(-12.04, abs=0.01)


def test_worst_at_zero_phase_without_crossing():
    frequency = np.logspace(6, 10, 401)
    gain = 0.5 * np.exp(1j * np.radians(-90.0 - 80.0 * np.log10(frequency / 1e6) / 4))
    assert xomeas.worst_at_zero_phase_db(frequency, gain) == pytest.approx(-6.02, abs=0.01)


def test_read_complex_good_and_garbled():
    frequency, gain = xomeas.read_complex(CASES / "ac_good.txt")
    assert len(frequency) == 20 and gain[2] == pytest.approx(0.5 - 0.2j)
    with pytest.raises(xomeas.MeasureError):
        xomeas.read_complex(CASES / "ac_garbled.txt")
    with pytest.raises(xomeas.MeasureError):
        xomeas.read_complex(CASES / "missing.txt")


def test_settle_time_known_step():
    t = np.linspace(0, 10e-6, 10001)
    y = 0.5 * (1 - np.exp(-t / 1e-6))
    assert xomeas.settle_time(t, y) == pytest.approx(1e-6 * math.log(50), rel=0.01)
    assert xomeas.settle_time(t, 1.0 - y) == pytest.approx(1e-6 * math.log(0.5 / 0.01), rel=0.05)


def test_settle_time_still_moving_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(xomeas.MeasureError):
        xomeas.settle_time(t, t * 1e5)


def test_spurious_ratio_both_orders():
    t = np.linspace(0, 4e-6, 40001)
    carrier = np.sin(2 * math.pi * F * t)
    spur = np.sin(2 * math.pi * 200e6 * t)
    assert xomeas.spurious_ratio(t, carrier + 0.2 * spur, F, 40e6) == pytest.approx(0.2, rel=0.05)
    assert xomeas.spurious_ratio(t, 0.2 * carrier + spur, F, 40e6) == pytest.approx(5.0, rel=0.05)
    with pytest.raises(xomeas.MeasureError):
        xomeas.spurious_ratio(t, spur, F, 40e6)


def test_bracket_picks_the_sign_change_in_any_order():
    runs = [(0.5, 3.0, {}), (0.9, 1.0, {}), (1.6, -2.0, {})]
    for order in (runs, runs[::-1], [runs[1], runs[2], runs[0]]):
        low, high = xomeas.bracket(order)
        assert (low[0], high[0]) == (0.9, 1.6)


def test_bracket_without_sign_change_fails():
    with pytest.raises(xomeas.MeasureError):
        xomeas.bracket([(0.5, -3.0, {}), (0.9, -1.0, {}), (1.6, -2.0, {})])
    with pytest.raises(xomeas.MeasureError):
        xomeas.bracket([(0.5, 3.0, {}), (0.9, 1.0, {}), (1.6, 2.0, {})])


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(5, 10, 2001)
    s = 2j * math.pi * frequency
    loop = 100 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 100e6)))
    unity = 2 * math.pi * frequency
    w = np.interp(0, -20 * np.log10(np.abs(loop)), unity)
    expected = 180 - math.degrees(math.atan(w / (2 * math.pi * 1e6)) + math.atan(w / (2 * math.pi * 100e6)))
    margin, crossing = xomeas.phase_margin_deg(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 40 < margin < 60


def test_phase_margin_takes_the_worst_crossing_both_orders():
    frequency = np.logspace(6, 10, 801)
    position = np.log10(frequency)
    magnitude_db = 20 - 10 * (position - 6) + 25 * np.exp(-((position - 9.3) / 0.08) ** 2)
    near_bump = np.abs(position - 9.3) < 0.3
    for main, bump in ((-150.0, -90.0), (-90.0, -150.0)):
        phase = np.where(near_bump, bump, main)
        loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
        margin, crossing = xomeas.phase_margin_deg(frequency, loop)
        assert margin == pytest.approx(30.0, abs=0.5)
        assert (crossing < 1e9) == (main == -150.0)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(6, 10, 101)
    with pytest.raises(xomeas.MeasureError):
        xomeas.phase_margin_deg(frequency, 0.5 * np.ones(101) + 0j)


def probe_runs(gm, y_back, y_out):
    total = y_back + y_out + gm
    return y_out / total, -y_back * y_out / total, 1 / total, (gm + y_out) / total


def test_tian_loop_of_a_loaded_transconductor():
    y_back, y_out = 1e-3 + 2e-4j, 2e-3
    loop = xomeas.tian_loop(*probe_runs(0.01, y_back, y_out))
    assert loop == pytest.approx(0.01 / (y_back + y_out), rel=1e-9)
    assert abs(loop) == pytest.approx(3.3, rel=0.02)


def test_tian_loop_sign_follows_the_feedback():
    loop = xomeas.tian_loop(*probe_runs(-0.01, 1e-3, 2e-3))
    assert loop.real == pytest.approx(-0.01 / 3e-3, rel=1e-9)


def test_read_tian_needs_four_vectors(tmp_path):
    rows = [f"{f:.6e} 1 0 {f:.6e} 0 0 {f:.6e} 1 0\n" for f in np.arange(1, 21) * 1e6]
    (tmp_path / "three.txt").write_text("".join(rows))
    with pytest.raises(xomeas.MeasureError):
        xomeas.read_tian(tmp_path / "three.txt")


def open_loop_columns(amplitude, returned, lags, periods=24, points=256):
    t = np.linspace(0, periods / F, periods * points + 1)
    turns = (0.0, 180.0, 180.0, 0.0, 0.0)
    sizes = (amplitude, 1.0, 0.008, 1e-4, returned)
    phase, waves = 0.0, [amplitude * np.cos(2 * math.pi * F * t)]
    for lag, turn, size in zip(lags, turns, sizes):
        phase += math.radians(lag + turn)
        waves.append(size * np.cos(2 * math.pi * F * t + phase))
    source, comparator, steering, drive, current, vtia = waves
    return t, [source, comparator, steering, drive, vtia, current]


def test_open_loop_lines_add_up_to_phi():
    lags = (-0.5, -3.0, -2.0, 1.5, -4.0)
    t, columns = open_loop_columns(0.1, 0.13, lags)
    figures = xomeas.open_loop_run(t, columns)
    assert figures["phi_deg"] == pytest.approx(sum(lags), abs=0.02)
    assert figures["comparator_deg"] == pytest.approx(-3.0, abs=0.02)
    assert figures["crystal_deg"] == pytest.approx(1.5, abs=0.02)
    assert figures["tia_deg"] == pytest.approx(-4.0, abs=0.02)
    assert figures["returned"] == pytest.approx(0.13, rel=1e-3)
    assert figures["current"] == pytest.approx(1e-4, rel=1e-3)
    total = sum(figures[f"{name}_deg"] for name in xomeas.OPEN_LOOP_LINES)
    assert total == pytest.approx(figures["phi_deg"], abs=0.02)


def test_open_loop_needs_six_waveforms():
    t, columns = open_loop_columns(0.1, 0.13, (0, 0, 0, 0, 0))
    with pytest.raises(xomeas.MeasureError):
        xomeas.open_loop_run(t, columns[:5])


def test_unity_share_of_a_limiting_loop_both_orders():
    low = {"amplitude": 0.09, "returned": 0.13, "phi_deg": -10.0}
    high = {"amplitude": 0.18, "returned": 0.13, "phi_deg": -4.0}
    share = xomeas.unity_share(low, high)
    assert xomeas.between(share, low, high)["amplitude"] == pytest.approx(0.13)
    assert xomeas.between(share, low, high)["phi_deg"] == pytest.approx(-10.0 + 6.0 * 0.04 / 0.09)
    back = xomeas.unity_share(high, low)
    assert xomeas.between(back, high, low)["amplitude"] == pytest.approx(0.13)


def test_unity_share_refuses_equal_or_distant_runs():
    run = {"amplitude": 0.09, "returned": 0.13}
    with pytest.raises(xomeas.MeasureError):
        xomeas.unity_share(run, dict(run))
    with pytest.raises(xomeas.MeasureError):
        xomeas.unity_share({"amplitude": 0.09, "returned": 0.9}, {"amplitude": 0.18, "returned": 0.9})


def test_fold_takes_out_the_polarity():
    assert xomeas.fold_deg(171.4) == pytest.approx(-8.6)
    assert xomeas.fold_deg(-171.4) == pytest.approx(8.6)
    assert xomeas.fold_deg(-8.6) == pytest.approx(-8.6)


def test_t90_known_answers():
    assert xomeas.t90_ms(5, 65, 160e-6) == pytest.approx(2.44, abs=0.01)
    assert xomeas.t90_ms(5, 55, 160e-6) == pytest.approx(2.88, abs=0.01)
    assert xomeas.t90_ms(5, 50, 160e-6) == pytest.approx(3.17, abs=0.01)


def test_t90_without_gain_fails():
    with pytest.raises(xomeas.MeasureError):
        xomeas.t90_ms(0.9, 65, 160e-6)
    with pytest.raises(xomeas.MeasureError):
        xomeas.t90_ms(5, -65, 160e-6)


def test_flatness_reads_the_hump_not_the_level():
    t, y = square(0.5)
    level = 0.2628 + y / 1.2 * 0.0158
    assert xomeas.flatness_pct(level) == pytest.approx(0.0, abs=1e-9)
    hump = level + 0.033 * np.exp(-((t * F) % 1.0) / 0.05) * (y > 0)
    assert xomeas.flatness_pct(hump) == pytest.approx(100 * 0.033 / 0.0158, rel=0.03)
    dip = level - 0.004 * np.exp(-(((t * F) - 0.5) % 1.0) / 0.05) * (y == 0)
    assert xomeas.flatness_pct(dip) == pytest.approx(100 * 0.004 / 0.0158, rel=0.03)


def test_open_loop_run_reads_its_last_six_periods():
    t, early = open_loop_columns(0.1, 0.2, (0.0, -9.0, -2.0, 1.5, -4.0))
    _, late = open_loop_columns(0.1, 0.13, (-0.5, -3.0, -2.0, 1.5, -4.0))
    before = t < t[-1] - 6.2 / F
    columns = [np.where(before, a, b) for a, b in zip(early, late)]
    figures = xomeas.open_loop_run(t, columns)
    assert figures["comparator_deg"] == pytest.approx(-3.0, abs=0.02)
    assert figures["phi_deg"] == pytest.approx(-8.0, abs=0.02)
    assert figures["returned"] == pytest.approx(0.13, rel=1e-3)
    with pytest.raises(xomeas.MeasureError):
        xomeas.open_loop_run(t[t > t[-1] - 5 / F], [column[t > t[-1] - 5 / F] for column in columns])


def test_flatness_needs_a_swing():
    with pytest.raises(xomeas.MeasureError):
        xomeas.flatness_pct(np.full(400, 0.27))


def test_open_loop_point_reads_rtot_at_the_unity_point():
    dx_ohm = 3.43
    low = {"amplitude": 0.09, "returned": 0.13, "phi_deg": -6.0}
    high = {"amplitude": 0.18, "returned": 0.13, "phi_deg": -2.0}
    shift = math.degrees(math.atan(dx_ohm / 65.0))
    low_dx = dict(low, phi_deg=-6.0 - shift)
    high_dx = dict(high, phi_deg=-2.0 - shift)
    plain, rtot = xomeas.open_loop_point(low, high, low_dx, high_dx, dx_ohm)
    assert rtot == pytest.approx(65.0, rel=1e-6)
    assert plain["phi_deg"] == pytest.approx(-6.0 + 4.0 * 0.04 / 0.09)
    with pytest.raises(xomeas.MeasureError):
        xomeas.open_loop_point(low, high, high_dx, low_dx, -dx_ohm)


def test_square_levels_of_a_drive():
    _, y = square(0.5)
    low, high, excursion = xomeas.square_levels(0.2628 + y / 1.2 * 0.0158)
    assert (low, high) == pytest.approx((0.2628, 0.2786), abs=1e-9)
    assert excursion == pytest.approx(0.0, abs=1e-9)


def test_settle_near_zero_needs_a_floor():
    t = np.linspace(0, 8e-6, 8001)
    y = 0.5 * np.exp(-t / 0.5e-6) + 0.004 * np.sin(2 * math.pi * 2e6 * t)
    with pytest.raises(xomeas.MeasureError):
        xomeas.settle_time(t, y)
    settled = xomeas.settle_time(t, y, floor=0.012)
    assert 1.5e-6 < settled < 2.5e-6
    assert xomeas.settle_time(t, 1.0 + y) <= settled + 1e-7


def two_tones(base_rate, overtone_rate, end=10e-6, step=0.05e-9):
    t = np.arange(0, end, step)
    base = 1e-6 * np.exp(base_rate * t) * np.cos(2 * math.pi * xomeas.F_SERIES * t)
    overtone = 1e-6 * np.exp(overtone_rate * t) * np.cos(2 * math.pi * xomeas.F_OVERTONE * t + 0.3)
    return t, base, overtone


def test_growth_rate_of_each_tone():
    t, base, overtone = two_tones(13e3, -5e3)
    assert xomeas.growth_rate(t, base, xomeas.F_SERIES, 2e-6, t[-1], periods=8) == pytest.approx(13e3, rel=0.01)
    assert xomeas.growth_rate(t, overtone, xomeas.F_OVERTONE, 2e-6, t[-1], periods=24) == pytest.approx(-5e3, rel=0.02)


def test_growth_rate_without_signal_fails():
    t, base, _ = two_tones(13e3, 0)
    with pytest.raises(xomeas.MeasureError):
        xomeas.growth_rate(t, np.zeros_like(base), xomeas.F_SERIES, 2e-6, t[-1], periods=8)


def test_mode_ratio_known_answer_both_orders():
    rise = math.log(90e3) / 13e3
    assert xomeas.mode_ratio_db(13e3, 3e3) == pytest.approx(20 / math.log(10) * 10e3 * rise, rel=1e-9)
    assert xomeas.mode_ratio_db(13e3, 3e3) == pytest.approx(76.2, abs=0.1)
    assert xomeas.mode_ratio_db(13e3, 16.7e3) == pytest.approx(-28.2, abs=0.1)
    assert xomeas.mode_ratio_db(16.7e3, 13e3) == pytest.approx(21.9, abs=0.1)


def test_mode_ratio_without_base_growth_fails():
    with pytest.raises(xomeas.MeasureError):
        xomeas.mode_ratio_db(-1e3, -5e3)
    with pytest.raises(xomeas.MeasureError):
        xomeas.mode_ratio_db(13e3, 3e3, seed_a=1e-4)
