import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

# the kick and the driver's input coupling settle within the first 2 us
T_FROM = 2e-6
WINDOW = 0.5e-6


def measure():
    t, (base, overtone) = xomeas.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "overtone.txt", 2)
    base_rate = xomeas.growth_rate(t, base, xomeas.F_SERIES, T_FROM, t[-1], periods=round(WINDOW * xomeas.F_SERIES))
    overtone_rate = xomeas.growth_rate(t, overtone, xomeas.F_OVERTONE, T_FROM, t[-1],
                                       periods=round(WINDOW * xomeas.F_OVERTONE))
    xomeas.emit("base_per_ms", base_rate / 1e3)
    xomeas.emit("overtone_per_ms", overtone_rate / 1e3)
    xomeas.emit("mode_ratio_db", xomeas.mode_ratio_db(base_rate, overtone_rate))


if __name__ == "__main__":
    xomeas.main(measure)
