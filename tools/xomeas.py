import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
LN_BASE = 16.99e-3
RN_BASE = 6.14
F_SERIES = 1 / (2 * math.pi * math.sqrt(16.99e-3 * 5.78e-15))
F_OVERTONE = 1 / (2 * math.pi * math.sqrt(22.05e-3 * 0.5e-15))
ROOT = Path(__file__).resolve().parents[1]


class MeasureError(Exception):
    """A missing, short or garbled input; the bench fails instead of printing a figure."""


def _table(path, fields):
    """Rows of numbers from a wrdata file, each of exactly `fields` values, at least 16 of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if len(values) != fields:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {fields}")
        rows.append(values)
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` transient vectors into (t, [y...])."""
    data = _table(path, 2 * columns)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return t, [data[:, 2 * k + 1] for k in range(columns)]


def _window(t, y, freq, t_end, periods):
    period = 1 / freq
    t_start = t_end - periods * period
    if periods < 1 or t_start < t[0] - 1e-15 or t_end > t[-1] + 1e-15:
        raise MeasureError(f"window {t_start:.4g} to {t_end:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    points = 256 * periods
    grid = t_start + np.arange(points) * (t_end - t_start) / points
    return grid, np.interp(grid, t, y)


def fundamental(t, y, freq, t_end=None, periods=8):
    """Complex amplitude of the component at freq over whole periods ending at t_end.

    The phase is that of a cosine: y = |c| cos(2 pi f t + arg c).
    """
    t_end = t[-1] if t_end is None else t_end
    grid, values = _window(t, y, freq, t_end, periods)
    return 2 * np.mean(values * np.exp(-2j * math.pi * freq * grid))


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def phase_lead_deg(reference, signal, t, freq, t_end=None, periods=8):
    """Phase by which the fundamental of signal leads that of reference, in degrees."""
    a = fundamental(t, reference, freq, t_end, periods)
    b = fundamental(t, signal, freq, t_end, periods)
    if abs(a) == 0 or abs(b) == 0:
        raise MeasureError("a waveform has no component at the test frequency")
    return wrap_deg(math.degrees(np.angle(b / a)))


def crossings(t, y, level, rising=True):
    """Times at which y crosses level, linearly interpolated."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def frequency(t, y, level, periods=16):
    """Mean frequency over the last `periods` rising crossings."""
    rises = crossings(t, y, level, rising=True)
    if len(rises) < periods + 1:
        raise MeasureError(f"only {len(rises)} rising edges, {periods + 1} needed")
    return periods / (rises[-1] - rises[-1 - periods])


def duty_pct(t, y, level, periods=8):
    """High time over whole periods ending at the last rising edge, in percent."""
    rises = crossings(t, y, level, rising=True)
    falls = crossings(t, y, level, rising=False)
    if len(rises) < periods + 1 or len(falls) < periods:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges, {periods + 1} periods needed")
    start, stop = rises[-1 - periods], rises[-1]
    high = 0.0
    for rise in rises[-1 - periods:-1]:
        later = falls[falls > rise]
        if not len(later):
            raise MeasureError("a rising edge has no falling edge after it")
        high += later[0] - rise
    return 100.0 * high / (stop - start)


def envelope(t, y, freq, t_from, t_to, periods=4):
    """Amplitude of the component at freq in successive windows from t_from to t_to."""
    width = periods / freq
    ends = np.arange(t_from + width, t_to + 1e-15, width)
    if len(ends) < 2:
        raise MeasureError("the record is too short for an envelope")
    return ends - width / 2, np.array([abs(fundamental(t, y, freq, end, periods)) for end in ends])


def growth_pct(t, y, freq, t_from, t_to, periods=4):
    """Change of the envelope from its first to its last window, in percent."""
    centres, amplitude = envelope(t, y, freq, t_from, t_to, periods)
    if amplitude[0] <= 0:
        raise MeasureError("no signal at the start of the record")
    return 100.0 * (amplitude[-1] - amplitude[0]) / amplitude[0]


def envelope_slope(t, y, freq, t_from, t_to, periods=4):
    """Mean amplitude and its slope per second over the window, by a straight-line fit."""
    centres, amplitude = envelope(t, y, freq, t_from, t_to, periods)
    slope, intercept = np.polyfit(centres, amplitude, 1)
    return float(np.mean(amplitude)), float(slope)


def growth_rate(t, y, freq, t_from, t_to, periods=4):
    """Growth rate of the envelope per second, from a straight-line fit to its logarithm."""
    centres, amplitude = envelope(t, y, freq, t_from, t_to, periods)
    if np.any(amplitude <= 0):
        raise MeasureError("a window of the envelope holds no signal")
    slope, _ = np.polyfit(centres, np.log(amplitude), 1)
    return float(slope)


def mode_ratio_db(base_rate, overtone_rate, seed_a=1e-9, level_a=90e-6):
    """Base tone over overtone when the base tone reaches level_a, in dB.

    Both tones start from seed_a and grow at their own small-signal rates, so
    the ratio is (base_rate - overtone_rate) times the base tone's rise time.
    """
    if base_rate <= 0:
        raise MeasureError(f"the base tone does not grow ({base_rate:.4g} per s)")
    if level_a <= seed_a:
        raise MeasureError(f"the level {level_a:.4g} A lies below the seed {seed_a:.4g} A")
    rise = math.log(level_a / seed_a) / base_rate
    return 20 / math.log(10) * (base_rate - overtone_rate) * rise


def bracket(points):
    """The two runs, adjacent in amplitude, whose envelope slopes change from rising to falling."""
    ordered = sorted(points, key=lambda point: point[0])
    for low, high in zip(ordered, ordered[1:]):
        if low[1] > 0 > high[1]:
            return [low, high]
    slopes = ", ".join(f"{point[1]:.4g}" for point in ordered)
    raise MeasureError(f"no two runs bracket a stable equilibrium (slopes {slopes})")


def equilibrium(points):
    """Interpolate figures to the amplitude where the envelope slope is zero.

    points: two (amplitude, slope, figures) tuples from runs started below and
    above the steady level; figures is a dict. Returns (amplitude, figures).
    """
    if len(points) != 2:
        raise MeasureError("the equilibrium needs exactly two runs")
    (a1, s1, f1), (a2, s2, f2) = sorted(points, key=lambda point: point[0])
    if not (s1 > 0 > s2):
        raise MeasureError(f"slopes {s1:.4g} and {s2:.4g} do not bracket a stable equilibrium")
    if set(f1) != set(f2):
        raise MeasureError("the two runs measured different figures")
    share = s1 / (s1 - s2)
    amplitude = a1 + share * (a2 - a1)
    return amplitude, {name: f1[name] + share * (f2[name] - f1[name]) for name in f1}


def phase_margin_deg(frequency, loop):
    """Smallest phase margin over every unity crossing of a loop gain that is positive at low frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    where = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if not len(where):
        raise MeasureError("the loop gain never crosses unity in the band")
    margins = []
    for k in where:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return float(min(margins)), float(frequency[where[int(np.argmin(margins))]])


def settle_time(t, y, share=0.02, tail=0.05, floor=0.0):
    """Time after which y stays within share of its final value (the mean of the last tail of the record).

    floor is the least tolerance in volts, for a node that settles near 0 V.
    """
    if len(t) < 16:
        raise MeasureError("the record is too short to judge settling")
    final = float(np.mean(y[t >= t[-1] - tail * (t[-1] - t[0])]))
    outside = np.nonzero(np.abs(y - final) > max(share * abs(final), floor))[0]
    if not len(outside):
        return float(t[0])
    if outside[-1] == len(t) - 1:
        raise MeasureError("the node is still moving at the end of the record")
    return float(t[outside[-1] + 1])


def spurious_ratio(t, y, carrier, above):
    """Largest spectral line above `above` Hz over the line at the carrier, from a Hann-windowed record."""
    points = 1 << int(math.ceil(math.log2(len(t))))
    grid = np.linspace(t[0], t[-1], points)
    values = np.interp(grid, t, y)
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * np.hanning(points)))
    bins = np.fft.rfftfreq(points, grid[1] - grid[0])
    near = np.abs(bins - carrier) <= 2.5 * bins[1]
    if bins[-1] <= above or not near.any():
        raise MeasureError("the record does not reach the carrier or the spurious band")
    line = spectrum[near].max()
    if line <= 1e-4 * spectrum.max():
        raise MeasureError("no component at the carrier")
    return float(spectrum[bins > above].max() / line)


def rtot_from_dx(phi_deg, phi_dx_deg, dx_ohm):
    """Loop resistance from the phase change that a series reactance dx makes."""
    change = math.radians(wrap_deg(phi_deg - phi_dx_deg))
    if dx_ohm <= 0 or change <= 0:
        raise MeasureError(f"a series reactance of {dx_ohm} ohm moved phi by {math.degrees(change):.4g} degrees, not a lag")
    return dx_ohm / math.tan(change)


def signed_ppm(phi_deg, rtot_ohm, freq=F_SERIES, inductance=LN_BASE):
    """Pulling, phi / (2 Q_L), in ppm; a lead in the electronics pulls upwards."""
    if rtot_ohm <= 0:
        raise MeasureError("loop resistance must be positive")
    return 1e6 * math.tan(math.radians(phi_deg)) * rtot_ohm / (2 * 2 * math.pi * freq * inductance)


def spread(values, expected):
    """Largest minus smallest signed value; every expected point must be there."""
    missing = sorted(set(expected) - set(values))
    if missing:
        raise MeasureError(f"missing points: {', '.join(map(str, missing))}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value} is not a number")
    figures = [values[name] for name in expected]
    return max(figures) - min(figures)


def leeson_dbc_hz(offset_hz, power_w, q_loaded, noise_factor_db=0.0, corner_hz=0.0, carrier_hz=F_SERIES, kelvin=300.0):
    """Leeson's phase noise, 2 F k T / Ps (1 + (f0 / 2 Q fm)^2) (1 + fc / fm), in dBc/Hz."""
    if offset_hz <= 0 or power_w <= 0 or q_loaded <= 0:
        raise MeasureError("offset, power and Q must be positive")
    factor = 10 ** (noise_factor_db / 10)
    value = 2 * factor * BOLTZMANN * kelvin / power_w
    value *= 1 + (carrier_hz / (2 * q_loaded * offset_hz)) ** 2
    value *= 1 + corner_hz / offset_hz
    return 10 * math.log10(value)


def read_complex(path, count=1):
    """Read an ngspice wrdata file of `count` complex ac vectors into (frequency, values...)."""
    data = _table(path, 3 * count)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    if any(np.any(data[:, 3 * k] != frequency) for k in range(count)):
        raise MeasureError(f"{path}: the vectors are on different frequencies")
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return (frequency, values[0]) if count == 1 else (frequency, *values)


def tian_loop(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of the loop probe, positive at low frequency for negative feedback.

    v_ and i_ are the voltage at the probe's back node and the current in its
    series source, under voltage injection and under current injection.
    """
    dd = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    if np.any(dd == 0) or np.any(dd == 1):
        raise MeasureError("the probe runs give no loop gain")
    return -1 / (1 - 1 / dd)


def read_tian(path):
    """Frequency and loop gain from a wrdata file of the probe's four vectors."""
    frequency, v_voltage, i_voltage, v_current, i_current = read_complex(path, 4)
    return frequency, tian_loop(v_voltage, i_voltage, v_current, i_current)


def worst_at_zero_phase_db(frequency, gain):
    """Largest loop gain, in dB, where its phase crosses 0 degrees (mod 360).

    With no crossing in the band, the gain where the phase comes nearest to 0
    degrees is returned.
    """
    if len(frequency) != len(gain) or len(gain) < 2 or np.any(gain == 0):
        raise MeasureError("the loop gain is empty or zero")
    turns = np.unwrap(np.angle(gain)) / (2 * math.pi)
    magnitude = 20 * np.log10(np.abs(gain))
    worst = None
    for k in range(len(turns) - 1):
        low, high = sorted((turns[k], turns[k + 1]))
        whole = math.ceil(low)
        if whole <= high and high > low:
            share = (whole - turns[k]) / (turns[k + 1] - turns[k])
            value = magnitude[k] + share * (magnitude[k + 1] - magnitude[k])
            worst = value if worst is None else max(worst, value)
    if worst is None:
        distance = np.abs(turns - np.round(turns))
        worst = float(magnitude[int(np.argmin(distance))])
    return float(worst)


def fold_deg(angle):
    """A block's phase with its polarity taken out, in (-90, 90] degrees."""
    angle = wrap_deg(angle)
    if angle > 90:
        return angle - 180
    if angle <= -90:
        return angle + 180
    return angle


OPEN_LOOP_LINES = ("source", "comparator", "driver", "crystal", "tia")
OPEN_LOOP_PERIODS = 6


def open_loop_run(t, columns, freq=F_SERIES, periods=OPEN_LOOP_PERIODS):
    """Figures of one open-loop run broken at vtia, from its last periods.

    The tuned branch of the open-loop benches settles with a time constant near
    0.3 us, so a short window at the end of the run lies closer to the steady
    state than a long one ending at the same time.

    columns: source, comparator input, qd - qdb, xdrv, vtia, motional current.
    The lines are the folded phases along source, comparator input, qd - qdb,
    xdrv, motional current and vtia; phi is the phase by which vtia leads the source.
    """
    if len(columns) != 6:
        raise MeasureError("an open-loop run needs six waveforms")
    phasors = [fundamental(t, y, freq, periods=periods) for y in columns]
    if any(abs(value) == 0 for value in phasors):
        raise MeasureError("a waveform has no component at the test frequency")
    source, returned = phasors[0], phasors[4]
    chain = phasors[:4] + [phasors[5], returned]
    lines = {name: fold_deg(math.degrees(np.angle(later / earlier)))
             for name, earlier, later in zip(OPEN_LOOP_LINES, chain[:-1], chain[1:])}
    return {
        "amplitude": abs(source),
        "returned": abs(returned),
        "phi_deg": wrap_deg(math.degrees(np.angle(returned / source))),
        "current": abs(phasors[5]),
        **{f"{name}_deg": value for name, value in lines.items()},
    }


def unity_share(low, high):
    """Where between two runs the returned fundamental equals the source.

    low and high are open_loop_run figures at two source amplitudes. Returns
    the share from low to high (0 at low, 1 at high) by the straight line
    through returned - amplitude, which is flat for a limiting loop.
    """
    if low["amplitude"] == high["amplitude"]:
        raise MeasureError("the two runs have the same source amplitude")
    first, second = low["returned"] - low["amplitude"], high["returned"] - high["amplitude"]
    if first == second:
        raise MeasureError("the returned amplitude follows the source exactly; no unity point")
    share = first / (first - second)
    if not -0.5 <= share <= 1.5:
        raise MeasureError(f"the unity point lies far outside the runs (share {share:.3g})")
    return share


def between(share, low, high):
    """Every figure of two runs, taken at share from low to high."""
    if set(low) != set(high):
        raise MeasureError("the two runs measured different figures")
    return {name: low[name] + share * (high[name] - low[name]) for name in low}


def open_loop_point(low, high, low_dx, high_dx, dx_ohm):
    """Figures at the unity point of two amplitudes, and Rtot from the runs with a series reactance dx_ohm."""
    share = unity_share(low, high)
    plain = between(share, low, high)
    with_dx = between(share, low_dx, high_dx)
    return plain, rtot_from_dx(plain["phi_deg"], with_dx["phi_deg"], dx_ohm)


def t90_ms(k, rtot_ohm, limit_a, seed_a=1e-9, inductance=LN_BASE):
    """Start-up from seed_a to 90% of the limiting current, in ms.

    The envelope grows at (k - 1) Rtot / (2 Ln) until the comparator limits at
    limit_a / k, then settles with time constant 2 Ln / Rtot.
    """
    if k <= 1 or rtot_ohm <= 0 or limit_a <= k * seed_a:
        raise MeasureError(f"no start-up with k {k:.4g}, Rtot {rtot_ohm:.4g} ohm and a limit of {limit_a:.4g} A")
    tau = 2 * inductance / rtot_ohm
    return 1e3 * tau * (math.log(limit_a / (k * seed_a)) / (k - 1) + math.log(10 * (1 - 1 / k)))


def square_levels(y):
    """Low and high level of a square wave, and its largest excursion beyond either.

    The midpoint comes from the quartiles and the levels are the medians of the
    samples below and above it, so a hump at each edge reads as an excursion
    and not as the level.
    """
    middle = (np.percentile(y, 25) + np.percentile(y, 75)) / 2
    upper, lower = y[y > middle], y[y <= middle]
    if len(upper) < 8 or len(lower) < 8:
        raise MeasureError("the waveform has no high and low levels")
    high, low = float(np.median(upper)), float(np.median(lower))
    if high - low <= 0:
        raise MeasureError("the waveform has no swing")
    return low, high, float(max(np.max(upper) - high, low - np.min(lower)))


def flatness_pct(y):
    """Largest excursion beyond the levels of a square wave, over its swing, in percent."""
    low, high, excursion = square_levels(y)
    return 100 * excursion / (high - low)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def main(program):
    try:
        program()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def command_deck(bench, title, header, netlist):
    """A bench deck for a command bench: signoff's header and netlist in place of the ip/ blocks."""
    kept = []
    for line in (ROOT / bench).read_text().split("\n")[1:]:
        included = re.match(r"(?i)\.include\s+(\S+)", line)
        if included and included.group(1).startswith("ip/xo_"):
            continue
        kept.append(f".include {ROOT / included.group(1)}" if included else line)
    return "\n".join([title, header, f".include {netlist}", ".include sg13g2_stdcell.spice", *kept])


def run_ngspice(folder, name, deck, minutes):
    """Writes NAME.sp in folder and runs it; a failed or timed-out run is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"ngspice on {folder / name}.sp: {error}")
    if done.returncode:
        raise MeasureError(f"ngspice failed; see {folder / name}.log")


def signoff_inputs():
    """signoff's header text and netlist path for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{' and '.join(missing)}: no such file given; run as a signoff command bench")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise MeasureError(f"{header}: no such file")
    return header.read_text(), os.environ["SIGNOFF_NETLIST"]

