import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeas

ROOT = Path(__file__).resolve().parents[1]
POINTS = [(vdd, temp) for vdd in (1.08, 1.2, 1.32) for temp in (-40, 27, 85)]


def deck_for(vdd, temp):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)
    if f".temp {temp}" not in header or f".param vdd={vdd}" not in header:
        raise xomeas.MeasureError("the header has no .temp or .param vdd line to set")
    return xomeas.command_deck("benches/pulling.sp", f"pulling at {vdd} V and {temp} C", header, os.environ["SIGNOFF_NETLIST"])


def run_point(point):
    vdd, temp = point
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"point_{vdd}_{temp}"
    xomeas.run_ngspice(folder, "run", deck_for(vdd, temp), 60)
    measured = subprocess.run([sys.executable, str(ROOT / "benches/pulling.py")], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(folder)}, timeout=600)
    if measured.returncode:
        raise xomeas.MeasureError(f"no pulling figure at {vdd} V, {temp} C: {measured.stderr.strip()}")
    result = folder / "pulling.json"
    try:
        value = float(json.loads(result.read_text())["signed_ppm"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise xomeas.MeasureError(f"{result}: {error}")
    return f"{vdd}_{temp}", value


def free_cores():
    """Cores that this process may use, less the load already on them, at least one."""
    usable = len(os.sched_getaffinity(0))
    return max(1, min(usable, math.floor(usable - os.getloadavg()[0] + 0.5)))


def measure():
    workers = min(len(POINTS), free_cores())
    with ThreadPoolExecutor(workers) as pool:
        values = dict(pool.map(run_point, POINTS))
    for name, value in values.items():
        print(f"signed_ppm_{name.replace('.', 'v').replace('-', 'm')} = {value:.6g}")
    xomeas.emit("spread_ppm", xomeas.spread(values, [f"{vdd}_{temp}" for vdd, temp in POINTS]))


if __name__ == "__main__":
    xomeas.main(measure)
