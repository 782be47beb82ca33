import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas


def measure():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "c0_loop.txt"
    frequency, loop = xomeas.read_tian(path)

    # the oscillator loop is positive feedback: its gain is minus the return ratio
    gain = -loop
    xomeas.emit("worst_db", xomeas.worst_at_zero_phase_db(frequency, gain))
    xomeas.emit("peak_db", 20 * math.log10(max(abs(gain))))


if __name__ == "__main__":
    xomeas.main(measure)
