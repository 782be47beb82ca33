import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

F = xomeas.F_SERIES
DX_OHM = 2 * math.pi * F * 34e-9


def run(folder, name):
    t, columns = xomeas.read_wrdata(folder / f"phi_{name}.txt", 8)
    opened = xomeas.open_loop_run(t, columns[:6])
    current, branch = columns[6], columns[7]
    amplitude, slope = xomeas.envelope_slope(t, current, F, 1.0e-6, t[-1], periods=4)
    motional = xomeas.fundamental(t, current, F, periods=16)
    reactance = (xomeas.fundamental(t, branch, F, periods=16) / motional).imag
    return opened, (amplitude, slope, {"reactance": reactance})


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {name: run(folder, name) for name in ("low", "high", "low_dx", "high_dx")}
    plain, rtot = xomeas.open_loop_point(*(runs[name][0] for name in ("low", "high", "low_dx", "high_dx")), DX_OHM)
    current, figures = xomeas.equilibrium(xomeas.bracket([closed for _, closed in runs.values()]))
    phi_closed = math.degrees(math.atan2(figures["reactance"], rtot))
    xomeas.emit("phi_open_deg", plain["phi_deg"])
    xomeas.emit("phi_closed_deg", phi_closed)
    xomeas.emit("closed_current_ua", 1e6 * current)
    xomeas.emit("open_current_ua", 1e6 * plain["current"])
    xomeas.emit("closed_ppm", xomeas.signed_ppm(phi_closed, rtot))
    xomeas.emit("phi_gap_deg", abs(plain["phi_deg"] - phi_closed))


if __name__ == "__main__":
    xomeas.main(measure)
