import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

FREQUENCY = 16.0606e6
PERIODS = 8


def measure():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "tia_swing.txt"
    t, (vtia, crystal, gain_node, sense) = xomeas.read_wrdata(path, 4)

    # whole periods at the end of the record
    window = t >= t[-1] - PERIODS / FREQUENCY
    middle = float(np.mean(vtia[window]))
    upper = float(vtia[window].max()) - middle
    lower = middle - float(vtia[window].min())
    if upper <= 0 or lower <= 0:
        raise xomeas.MeasureError("vtia does not swing")
    crystal_peak = abs(xomeas.fundamental(t, crystal, FREQUENCY, periods=PERIODS))

    # drain-source voltages of the input, its load and the two output devices, from nodes
    vds = {
        "input": gain_node[window] - sense[window],
        "load": vdd - gain_node[window],
        "sink": vtia[window],
        "push": vdd - vtia[window],
    }

    xomeas.emit("upper_mv", 1e3 * upper)
    xomeas.emit("lower_mv", 1e3 * lower)
    xomeas.emit("asymmetry_pct", 200 * abs(upper - lower) / (upper + lower))
    xomeas.emit("crystal_ua", 1e6 * crystal_peak)
    for name, values in vds.items():
        xomeas.emit(f"vds_{name}_min_v", float(values.min()))


if __name__ == "__main__":
    xomeas.main(measure)
