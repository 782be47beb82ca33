import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

FREQUENCY = 16.0606e6
PERIODS = 8
DEVICES = ["xm1", "xload", "xmn", "xmp"]


def measure():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "tia_swing.txt"
    t, columns = xomeas.read_wrdata(path, 2 + 2 * len(DEVICES))
    vtia, crystal = columns[0], columns[1]

    # whole periods at the end of the record
    window = t >= t[-1] - PERIODS / FREQUENCY
    middle = float(np.mean(vtia[window]))
    upper = float(vtia[window].max()) - middle
    lower = middle - float(vtia[window].min())
    if upper <= 0 or lower <= 0:
        raise xomeas.MeasureError("vtia does not swing")
    crystal_peak = abs(xomeas.fundamental(t, crystal, FREQUENCY, periods=PERIODS))

    # drain-source margin over vdsat at the two peaks of vtia
    peaks = [np.nonzero(window)[0][np.argmax(vtia[window])], np.nonzero(window)[0][np.argmin(vtia[window])]]
    margins = {}
    for number, name in enumerate(DEVICES):
        vds, vdsat = np.abs(columns[2 + 2 * number]), np.abs(columns[3 + 2 * number])
        margins[name] = min(float(vds[k] - vdsat[k]) for k in peaks)
    worst = min(margins, key=margins.get)

    xomeas.emit("upper_mv", 1e3 * upper)
    xomeas.emit("lower_mv", 1e3 * lower)
    xomeas.emit("asymmetry_pct", 200 * abs(upper - lower) / (upper + lower))
    xomeas.emit("crystal_ua", 1e6 * crystal_peak)
    xomeas.emit("margin_v", margins[worst])
    for name in DEVICES:
        xomeas.emit(f"margin_{name}_v", margins[name])


if __name__ == "__main__":
    xomeas.main(measure)
