import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

F = xomeas.F_SERIES


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, v_voltage, i_voltage, v_current, i_current, motional = xomeas.read_complex(folder / "kloop_ac.txt", 5)
    at = int(xomeas.np.argmin(abs(frequency - F)))
    if abs(frequency[at] / F - 1) > 1e-4:
        raise xomeas.MeasureError(f"no ac point at fs (nearest {frequency[at]:.6g} Hz)")

    # the oscillator loop is positive feedback: its gain is minus the return ratio
    loop = -xomeas.tian_loop(v_voltage[at], i_voltage[at], v_current[at], i_current[at])
    # the source in the branch drives the loop current out of its positive end
    rtot = (-1 / (motional[at] * (1 - loop))).real

    # the tuned branch settles off resonance, where it takes up the loop phase,
    # which cuts its current by the cosine of that phase
    t, (current,) = xomeas.read_wrdata(folder / "kloop_limit.txt", 1)
    limit = abs(xomeas.fundamental(t, current, F, periods=8)) / xomeas.math.cos(xomeas.np.angle(loop))
    k = abs(loop)
    xomeas.emit("k", k)
    xomeas.emit("k_phase_deg", xomeas.math.degrees(xomeas.np.angle(loop)))
    xomeas.emit("rtot_small_ohm", rtot)
    xomeas.emit("limit_ua", 1e6 * limit)
    xomeas.emit("t90_ms", xomeas.t90_ms(k, rtot, limit))


if __name__ == "__main__":
    xomeas.main(measure)
