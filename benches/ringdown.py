import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

# both pins grounded, so their 0.3 ohm each adds to rn
Q_BASE = 2 * math.pi * xomeas.F_SERIES * xomeas.LN_BASE / (xomeas.RN_BASE + 0.6)


def measure():
    t, (current,) = xomeas.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ringdown.txt", 1)
    early = abs(xomeas.fundamental(t, current, xomeas.F_SERIES, 10e-6, 32))
    late = abs(xomeas.fundamental(t, current, xomeas.F_SERIES, t[-1], 32))
    span = t[-1] - 10e-6
    q = math.pi * xomeas.F_SERIES * span / math.log(early / late)
    xomeas.emit("q", q)
    xomeas.emit("q_error_pct", abs(100 * (q / Q_BASE - 1)))


if __name__ == "__main__":
    xomeas.main(measure)
