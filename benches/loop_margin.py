import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas


def measure():
    if len(sys.argv) != 2:
        raise xomeas.MeasureError("give the loop-gain file of the bench")
    frequency, loop = xomeas.read_tian(Path(os.environ.get("SIGNOFF_DIR", ".")) / sys.argv[1])
    margin, crossing = xomeas.phase_margin_deg(frequency, loop)
    xomeas.emit("phase_margin_deg", margin)
    xomeas.emit("unity_mhz", crossing / 1e6)


if __name__ == "__main__":
    xomeas.main(measure)
