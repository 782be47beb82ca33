import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

F = xomeas.F_SERIES
RN = xomeas.RN_BASE


def one_run(path, vdd):
    t, (current, clock, supply, branch, tia, gate, drive, sense) = xomeas.read_wrdata(path, 8)
    amplitude, slope = xomeas.envelope_slope(t, current, F, 1.0e-6, t[-1], periods=4)
    motional = xomeas.fundamental(t, current, F, periods=16)
    reactance = (xomeas.fundamental(t, branch, F, periods=16) / motional).imag
    rises = xomeas.crossings(t, clock, vdd / 2)
    if len(rises) < 17:
        raise xomeas.MeasureError(f"{path.name}: the clock has {len(rises)} rising edges")
    window = (t >= rises[-17]) & (t <= rises[-1])
    power = -vdd * 1e6 * (xomeas.np.trapezoid(supply[window], t[window]) / (rises[-1] - rises[-17]))
    middle = xomeas.np.mean(tia[window])
    upper, lower = tia[window].max() - middle, middle - tia[window].min()
    drive_low, drive_high, _ = xomeas.square_levels(drive[window])
    figures = {
        "duty_pct": xomeas.duty_pct(t, clock, vdd / 2, periods=16),
        "power_uw": power,
        "closed_ppm": 1e6 * reactance / (2 * 2 * math.pi * F * xomeas.LN_BASE),
        "headroom_v": vdd - gate[window].max(),
        "asymmetry_pct": 200 * abs(upper - lower) / (upper + lower),
        "bottom_v": tia[window].min(),
        "flat_pct": xomeas.flatness_pct(drive[window]),
        "drive_mv": 1e3 * (drive_high - drive_low),
        "xsns_mv": 1e3 * (sense[window].max() - sense[window].min()),
    }
    return amplitude, slope, figures


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # the deck runs the middle kick and then only the neighbours its slopes point to
    ran = ["middle"] + [run for run in ("low", "lowest", "high") if (folder / f"steady_{run}.txt").is_file()]
    if len(ran) < 2:
        raise xomeas.MeasureError(f"{folder}: steady_low.txt and steady_high.txt: no such file")
    points = [one_run(folder / f"steady_{run}.txt", vdd) for run in ran]
    for (amplitude, slope, _), run in zip(points, ran):
        xomeas.emit(f"slope_{run}_ua_per_us", slope)
    amplitude, figures = xomeas.equilibrium(xomeas.bracket(points))
    xomeas.emit("current_ua", amplitude * 1e6)
    xomeas.emit("level_uw", 1e6 * RN * amplitude ** 2 / 2)
    for name, value in figures.items():
        xomeas.emit(name, value)


if __name__ == "__main__":
    xomeas.main(measure)
