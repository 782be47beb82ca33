import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

F = xomeas.F_SERIES
ENABLE = 2.0e-6
SEED = 10.0e-6


def measure():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    t, (current, tia, high, low, mirror, middle) = xomeas.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "powerup.txt", 6)
    quiet = (t >= ENABLE) & (t < SEED)
    settled = [xomeas.settle_time(t[quiet], node[quiet], floor=0.01 * vdd) - ENABLE for node in (tia, high, low, mirror, middle)]
    xomeas.emit("settle_us", 1e6 * max(settled))
    after = t >= SEED + 0.5e-6
    xomeas.emit("spurious_pct", 100 * xomeas.spurious_ratio(t[after], high[after] - low[after], F, 40e6))
    centres, amplitude = xomeas.envelope(t, current, F, SEED + 0.5e-6, t[-1], periods=8)
    rate, _ = xomeas.np.polyfit(centres, xomeas.np.log(amplitude), 1)
    xomeas.emit("growth_per_ms", rate / 1e3)


if __name__ == "__main__":
    xomeas.main(measure)
