import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas


def margin(path, prefix):
    frequency, loop = xomeas.read_tian(path)
    value, crossing = xomeas.phase_margin_deg(frequency, loop)
    xomeas.emit(f"{prefix}phase_margin_deg", value)
    xomeas.emit(f"{prefix}unity_mhz", crossing / 1e6)


def measure():
    """Phase margin of the loop in the first file; NAME=FILE adds another loop's as NAME_phase_margin_deg."""
    if len(sys.argv) < 2:
        raise xomeas.MeasureError("give the loop-gain file of the bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    others = [extra.partition("=") for extra in sys.argv[2:]]
    for name, _, file in others:
        if not name or not file:
            raise xomeas.MeasureError(f"{name}: give another loop as NAME=FILE")
    margin(folder / sys.argv[1], "")
    for name, _, file in others:
        margin(folder / file, f"{name}_")


if __name__ == "__main__":
    xomeas.main(measure)
