import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

F = xomeas.F_SERIES
DX_OHM = 2 * xomeas.math.pi * F * 34e-9


def run(folder, name):
    t, columns = xomeas.read_wrdata(folder / f"pulling_{name}.txt", 6)
    return xomeas.open_loop_run(t, columns)


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plain, rtot = xomeas.open_loop_point(*(run(folder, name) for name in ("low", "high", "low_dx", "high_dx")), DX_OHM)
    ppm = xomeas.signed_ppm(plain["phi_deg"], rtot)
    xomeas.emit("phi_deg", plain["phi_deg"])
    xomeas.emit("rtot_ohm", rtot)
    xomeas.emit("signed_ppm", ppm)
    xomeas.emit("pulling_ppm", abs(ppm))
    xomeas.emit("amplitude_mv", 1e3 * plain["amplitude"])
    xomeas.emit("current_ua", 1e6 * plain["current"])
    for name in xomeas.OPEN_LOOP_LINES:
        xomeas.emit(f"{name}_deg", plain[f"{name}_deg"])
    xomeas.emit("budget_sum_deg", sum(plain[f"{name}_deg"] for name in xomeas.OPEN_LOOP_LINES))
    (folder / "pulling.json").write_text(json.dumps({"signed_ppm": ppm, "phi_deg": plain["phi_deg"], "rtot_ohm": rtot}))


if __name__ == "__main__":
    xomeas.main(measure)
