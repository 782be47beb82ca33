import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

RN = xomeas.RN_BASE


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, (drive,) = xomeas.read_wrdata(folder / "phase_noise_drive.txt", 1)
    fundamental = abs(xomeas.fundamental(t, drive, xomeas.F_SERIES, periods=16))
    path = folder / "phase_noise.txt"
    if not path.is_file():
        raise xomeas.MeasureError(f"{path}: no such file")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    names = ("admittance_re", "admittance_im", "series_noise", "output_1k", "output_1meg")
    missing = [name for name in names if name not in found]
    if missing:
        raise xomeas.MeasureError(f"{path}: missing {', '.join(missing)}")
    try:
        value = {name: float(found[name]) for name in names}
    except ValueError as error:
        raise xomeas.MeasureError(f"{path}: {error}")
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    rtot = (1 / complex(value["admittance_re"], value["admittance_im"])).real
    if rtot <= 0 or fundamental <= 0:
        raise xomeas.MeasureError(f"loop resistance {rtot:.4g} ohm or drive {fundamental:.4g} V is not positive")
    peak = fundamental / rtot
    power = RN * peak ** 2 / 2
    factor = value["series_noise"] ** 2 / (4 * xomeas.BOLTZMANN * kelvin * RN)
    corner = max(0.0, 1e3 * ((value["output_1k"] / value["output_1meg"]) ** 2 - 1))
    q_loaded = 2 * math.pi * xomeas.F_SERIES * xomeas.LN_BASE / rtot
    xomeas.emit("drive_fundamental_mv", 1e3 * fundamental)
    xomeas.emit("rtot_ohm", rtot)
    xomeas.emit("noise_factor_db", 10 * math.log10(factor))
    xomeas.emit("flicker_corner_hz", corner)
    xomeas.emit("l1k_dbc_hz", xomeas.leeson_dbc_hz(1e3, power, q_loaded, 10 * math.log10(factor), corner, kelvin=kelvin))


if __name__ == "__main__":
    xomeas.main(measure)
