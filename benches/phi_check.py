import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

F = xomeas.F_SERIES
DX_OHM = 2 * math.pi * F * 34e-9


def closed(t, current, branch):
    amplitude, slope = xomeas.envelope_slope(t, current, F, 1.0e-6, t[-1], periods=4)
    motional = xomeas.fundamental(t, current, F, periods=16)
    reactance = (xomeas.fundamental(t, branch, F, periods=16) / motional).imag
    return amplitude, slope, {"reactance": reactance}


def run(folder, name):
    t, columns = xomeas.read_wrdata(folder / f"phi_{name}.txt", 8)
    return xomeas.open_loop_run(t, columns[:6]), closed(t, columns[6], columns[7])


def settled_run(folder):
    t, (current, branch) = xomeas.read_wrdata(folder / "phi_settled.txt", 2)
    return closed(t, current, branch)


def settled_deck(header, netlist, current):
    deck = xomeas.command_deck("benches/phi_settled.sp", "phi_settled", header, netlist)
    deck, count = re.subn(r"(?m)^\.param ipreset=.*$", f".param ipreset={current:.6g}", deck)
    if count != 1:
        raise xomeas.MeasureError("the settled deck has no ipreset line to set")
    return deck


def read_runs(folder):
    """The open loop at its unity point with Rtot, and the four kicked closed-loop runs."""
    runs = {name: run(folder, name) for name in ("low", "high", "low_dx", "high_dx")}
    plain, rtot = xomeas.open_loop_point(*(runs[name][0] for name in ("low", "high", "low_dx", "high_dx")), DX_OHM)
    return plain, rtot, [point for _, point in runs.values()]


def closed_equilibrium(coarse, settled=None):
    """Current and reactance at zero envelope slope, between the two runs nearest to it."""
    current, found = xomeas.equilibrium(xomeas.bracket(coarse + ([settled] if settled else [])))
    return current, found["reactance"]


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = xomeas.signoff_inputs()
    xomeas.run_ngspice(folder, "phi_check", xomeas.command_deck("benches/phi_check.sp", "phi_check", header, netlist), 80)

    # the closed loop's reactance bends with its current, so it is read again
    # from a run kicked at the steady current that the four kicks point to
    plain, rtot, coarse = read_runs(folder)
    estimate, _ = closed_equilibrium(coarse)
    xomeas.run_ngspice(folder, "phi_settled", settled_deck(header, netlist, estimate), 30)
    current, reactance = closed_equilibrium(coarse, settled_run(folder))
    phi_closed = math.degrees(math.atan2(reactance, rtot))

    xomeas.emit("phi_open_deg", plain["phi_deg"])
    xomeas.emit("phi_closed_deg", phi_closed)
    xomeas.emit("closed_current_ua", 1e6 * current)
    xomeas.emit("open_current_ua", 1e6 * plain["current"])
    xomeas.emit("closed_ppm", xomeas.signed_ppm(phi_closed, rtot))
    xomeas.emit("phi_gap_deg", abs(plain["phi_deg"] - phi_closed))


if __name__ == "__main__":
    xomeas.main(measure)
