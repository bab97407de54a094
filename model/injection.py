"""A sine on avdd through the rail path to the falling threshold: divider, comparator input, rectification, bias."""

import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "injection"
OUT = ROOT / "build" / "injection"
PAGE = ROOT / "doc" / "injection.md"
FIGURE = ROOT / "doc" / "injection.png"
NETLISTS = ["divider", "mirror", "comparator"]

# injection and sweep
AMPLITUDE = 0.05
HELD = 0.05
SWEEP = np.geomspace(1e6, 400e6, 30)
TABLE = (1e6, 3e6, 10e6, 30e6, 100e6, 300e6, 400e6)

# block points: rectification where the comparator does not follow the ripple, following below that
RECTIFY_FREQUENCIES = (30e6, 100e6, 300e6)
RECTIFY_AMPLITUDES = (0.025, 0.05)
FOLLOW_FREQUENCIES = (1e6, 3e6, 10e6)
TRANSISTOR_FREQUENCIES = (1e6, 100e6)

# ramps, in V/s at the rail
RATE = 2e3
FAST = 20e3
BIAS_STEP = 0.1
WORKERS = 2
STEPS_PER_PERIOD = 25


@dataclass
class RailPath:
    ratio: float
    resistance: float
    line: float
    top: float
    tap: float
    gate_level: float
    gate_corner: float
    vref_level: float
    vref_corner: float
    conductance: float
    capacitance: float
    bias_sensitivity: float
    gain: float
    corner: float


# equations

def line_terms(s, resistance, capacitance):
    """Self and transfer admittance of a uniform RC line of total R and C: theta coth(theta) / R, theta csch(theta) / R."""
    theta = np.sqrt(np.asarray(s * resistance * capacitance, complex))
    small = np.abs(theta) < 1e-4
    safe = np.where(small, 1.0, theta)
    coth = np.where(small, 1 + theta**2 / 3, safe / np.tanh(safe))
    csch = np.where(small, 1 - theta**2 / 6, safe / np.sinh(safe))
    return coth / resistance, csch / resistance


def divider_transfer(frequency, ratio, resistance, line, top, tap):
    """Tap over avdd: the rhigh string as an RC line split at the ratio, top from tap to avdd, tap from tap to ground."""
    s = 2j * np.pi * np.asarray(frequency, float)
    upper_self, upper_through = line_terms(s, (1 - ratio) * resistance, (1 - ratio) * line)
    lower_self, _ = line_terms(s, ratio * resistance, ratio * line)
    return (upper_through + s * top) / (upper_self + lower_self + s * (top + tap))


def gate_pull(frequency, source, level, corner):
    """A gate driven from source through its resistance, pulled through its capacitance toward level times avdd."""
    pull = 1j * np.asarray(frequency, float) / corner
    share = pull / (1 + pull)
    return source * (1 - share) + level * share


def input_transfer(frequency, path):
    """Differential ripple at the input pair (tap side minus vref) over avdd."""
    tap = divider_transfer(frequency, path.ratio, path.resistance, path.line, path.top, path.tap)
    return gate_pull(frequency, tap, path.gate_level, path.gate_corner) - gate_pull(frequency, 0, path.vref_level, path.vref_corner)


def bias_admittance(frequency, conductance, capacitance):
    """Comparator bias current over avdd ripple, from the mirror's output."""
    return conductance + 2j * np.pi * np.asarray(frequency, float) * capacitance


def rectification(amplitude, frequency, gain, corner):
    """DC shift of the falling threshold at the rail: square law in the amplitude times a one-pole response."""
    return gain * np.asarray(amplitude, float) ** 2 / np.abs(1 + 1j * np.asarray(frequency, float) / corner)


def peak(amplitude, frequency, path):
    """Peak disturbance at the comparator referred to the rail: the pair's ripple over the ratio plus the offset ripple from the bias."""
    pair = amplitude * np.abs(input_transfer(frequency, path)) / path.ratio
    bias = path.bias_sensitivity * amplitude * np.abs(bias_admittance(frequency, path.conductance, path.capacitance))
    return pair + bias


def shift(amplitude, frequency, path):
    return rectification(amplitude, frequency, path.gain, path.corner)


def margin(amplitude, frequency, path, held=HELD):
    """Held distance above the falling threshold less the peak and the DC shift; negative predicts a false reset."""
    return held - peak(amplitude, frequency, path) - shift(amplitude, frequency, path)


# fits

def checked(*arrays, least=3):
    arrays = [np.asarray(array) for array in arrays]
    shape = arrays[0].shape
    for array in arrays:
        if array.shape != shape or array.ndim != 1:
            raise ValueError("the fit's inputs must be vectors of one length")
        if not np.all(np.isfinite(array)):
            raise ValueError("the fit's inputs hold a value that is not a number")
    if shape[0] < least:
        raise ValueError(f"the fit needs at least {least} points, found {shape[0]}")
    return arrays


def fit_divider(frequency, measured, ratio, resistance):
    """Line, top and tap capacitances from the tap's ac response; the ratio and resistance come from the operating point."""
    frequency, measured = checked(frequency, measured)
    if not 0 < ratio < 1 or resistance <= 0:
        raise ValueError("the ratio must lie between 0 and 1 and the resistance be positive")

    def residual(logs):
        error = divider_transfer(frequency, ratio, resistance, *np.exp(logs)) / measured - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([1e-12, 1e-12, 1e-13])
    solution = least_squares(residual, start)
    line, top, tap = np.exp(solution.x)
    error = np.max(np.abs(divider_transfer(frequency, ratio, resistance, line, top, tap) / measured - 1))
    return line, top, tap, float(error)


def fit_gate(frequency, measured, source):
    """Level and corner of a gate pulled toward the tail, from its ac response and that of its source."""
    frequency, measured = checked(frequency, measured)
    source = np.broadcast_to(source, frequency.shape)

    def residual(parameters):
        error = gate_pull(frequency, source, parameters[0], np.exp(parameters[1])) - measured
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, [0.5, np.log(np.sqrt(frequency[0] * frequency[-1]))])
    level, corner = solution.x[0], float(np.exp(solution.x[1]))
    error = np.max(np.abs(gate_pull(frequency, source, level, corner) - measured))
    return float(level), corner, float(error)


def fit_bias(frequency, admittance):
    """Conductance and capacitance of the bias current's response to avdd, by least squares relative to its size."""
    frequency, admittance = checked(frequency, admittance)
    if np.any(admittance == 0):
        raise ValueError("the bias response holds a zero")
    omega = 2 * np.pi * frequency
    weight = 1 / np.abs(admittance)
    system = np.concatenate([np.column_stack([weight, 0 * weight]), np.column_stack([0 * weight, omega * weight])])
    target = np.concatenate([admittance.real * weight, admittance.imag * weight])
    (conductance, capacitance), *_ = np.linalg.lstsq(system, target, rcond=None)
    error = np.max(np.abs(bias_admittance(frequency, conductance, capacitance) / admittance - 1))
    return float(conductance), float(capacitance), float(error)


def interpolate(frequency, grid, values):
    """A complex response at frequency, interpolated on a log frequency grid."""
    if np.any(np.asarray(frequency) < grid[0]) or np.any(np.asarray(frequency) > grid[-1]):
        raise ValueError("the frequency lies outside the ac sweep")
    position = np.log(frequency)
    return np.interp(position, np.log(grid), values.real) + 1j * np.interp(position, np.log(grid), values.imag)


def fit_rectification(amplitude, frequency, shifts):
    """Gain and corner of the square law from DC shifts at several amplitudes and frequencies."""
    amplitude, frequency, shifts = checked(amplitude, frequency, shifts)
    if np.any(amplitude <= 0) or np.any(frequency <= 0):
        raise ValueError("amplitudes and frequencies must be positive")
    if len(set(frequency)) < 2:
        raise ValueError("the corner needs points at two frequencies at least")

    def gain_for(corner):
        shape = amplitude**2 / np.abs(1 + 1j * frequency / corner)
        return np.sum(shape * shifts / amplitude**4) / np.sum(shape**2 / amplitude**4)

    def residual(logs):
        corner = np.exp(logs[0])
        return (rectification(amplitude, frequency, gain_for(corner), corner) - shifts) / amplitude**2

    start = [np.log(np.sqrt(frequency.min() * frequency.max()))]
    bounds = ([np.log(frequency.min() / 1e3)], [np.log(frequency.max() * 1e3)])
    corner = float(np.exp(least_squares(residual, start, bounds=bounds).x[0]))
    gain = float(gain_for(corner))
    error = np.max(np.abs(rectification(amplitude, frequency, gain, corner) - shifts))
    return gain, corner, float(error)


# measures

def printed(log, name):
    """A value that ngspice printed as name = value; the last one counts."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", Path(log).read_text(errors="replace"), re.M)
    if not found:
        raise ValueError(f"{log}: no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"{log}: {name} = {found[-1]!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{log}: {name} is not finite")
    return value


def first_fall(time, comp_ok, avdd, rail, start):
    """Rail's DC level and time where comp_ok first falls through half the rail after start."""
    time, comp_ok, avdd, rail = (np.asarray(array, float) for array in (time, comp_ok, avdd, rail))
    above = comp_ok - 0.5 * avdd
    after = time[:-1] >= start
    index = np.nonzero(after & (above[:-1] >= 0) & (above[1:] < 0))[0]
    if len(index) == 0:
        raise ValueError(f"comp_ok never falls after {start * 1e6:g} us")
    index = index[0]
    instant = time[index] + above[index] / (above[index] - above[index + 1]) * (time[index + 1] - time[index])
    return float(np.interp(instant, time, rail)), float(instant)


# benches

def deck(name, parameters, folder):
    """A run copy of a bench with its .param values set and its wrdata files sent to the run's folder."""
    text = (BENCHES / f"{name}.sp").read_text()
    for key, value in parameters.items():
        if not np.isfinite(value):
            raise ValueError(f"{name}.sp: {key} is not a number")
        text, count = re.subn(rf"^(\.param\b.*?\b{key}=)\S+", lambda match: match.group(1) + repr(float(value)), text, flags=re.M)
        if count != 1:
            raise ValueError(f"{name}.sp has no single .param {key}")
    text = re.sub(r"^wrdata (\S+)", lambda match: f"wrdata {folder / match.group(1)}", text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "run.sp").write_text(text)
    return folder / "run.sp"


def simulate(name, bench, parameters):
    """One ngspice run from benches/injection, so that the decks' relative includes resolve; a failed run raises."""
    folder = OUT / name
    path = deck(bench, parameters, folder)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=BENCHES, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"{name}: ngspice stopped (exit {result.returncode}), see {folder / 'run.log'}")
    return folder


def timestep(frequency):
    return min(2e-9, 1 / (STEPS_PER_PERIOD * frequency))


def run_path_ac():
    folder = simulate("path_ac", "path_ac", {"vhold": 3.05})
    log = folder / "run.log"
    if printed(log, "comp_ok_dc") < 1.5:
        raise ValueError("path_ac: comp_ok is low at the hold level, so the operating point is the wrong state")
    frequency, columns = measure.read_wrdata(folder / "path_ac.txt", 8)
    tap, gate, vref, bias = (columns[index] + 1j * columns[index + 1] for index in range(0, 8, 2))
    return {
        "ratio": printed(log, "ratio"),
        "resistance": printed(log, "r_divider"),
        "ibias": printed(log, "ib_dc"),
        "frequency": frequency,
        "tap": tap,
        "gate": gate,
        "vref": vref,
        "bias": bias,
    }


def run_bias_dc(ratio, ibias):
    folder = simulate("bias_dc", "bias_dc", {"ratio": ratio, "ibias": ibias, "step": BIAS_STEP})
    low = printed(folder / "run.log", "vfall_low")
    high = printed(folder / "run.log", "vfall_high")
    return low, (high - low) / (ibias * BIAS_STEP)


def rectify_parameters(ratio, ibias, vfall, tap, amplitude, frequency, follows):
    """Slow window from 60 mV above the dc trip where the comparator follows, 4 mV above it elsewhere."""
    return {
        "ratio": ratio,
        "ibias": ibias,
        "amp": amplitude,
        "freq": frequency,
        "tap_amp": amplitude * abs(tap),
        "tap_phase": np.degrees(np.angle(tap)),
        "vtop": vfall + (0.07 if follows else 0.015),
        "vslow": vfall + (0.06 if follows else 0.004),
        "vbottom": vfall - 0.006,
        "fast": FAST,
        "rate": RATE,
        "tmax": timestep(frequency) if amplitude > 0 else 0.5e-9,
    }


def rectify_fall(name, parameters):
    folder = simulate(name, "rectify", parameters)
    time, (comp_ok, avdd, rail) = measure.read_wrdata(folder / "rectify.txt", 3)
    slow = 0.5e-6 + (parameters["vtop"] - parameters["vslow"]) / FAST
    level, instant = first_fall(time, comp_ok, avdd, rail, 0.2e-6)
    if instant < slow:
        raise ValueError(f"{name}: comp_ok fell at {level:.4f} V, above the slow window")
    return level


def transistor_parameters(vfall, amplitude, frequency):
    """The whole ripple's reach is ramped slowly where that is cheap; above 10 MHz only the last 10 mV are."""
    cheap = frequency <= 10e6
    periods = 20 if cheap else 200
    hold = periods / frequency if amplitude > 0 else 1e-6
    return {
        "amp": amplitude,
        "freq": frequency,
        "vtop": vfall + 0.09,
        "vslow": vfall + (0.08 if cheap else 0.01),
        "vbottom": vfall - 0.006,
        "vhold": vfall + HELD,
        "fast": FAST,
        "rate": RATE,
        "thold": hold,
        "tmax": timestep(frequency) if amplitude > 0 else 2e-9,
    }


def transistor_point(name, parameters):
    folder = simulate(name, "path_tran", parameters)
    time, (comp_ok, avdd, rail, gate, vref) = measure.read_wrdata(folder / "path_tran.txt", 5)
    slow = 1e-6 + (parameters["vtop"] - parameters["vslow"]) / FAST
    level, instant = first_fall(time, comp_ok, avdd, rail, 0.5e-6)
    result = {"vfall": level, "in_window": instant >= slow}
    if parameters["amp"] > 0:
        frequency = parameters["freq"]
        stop = time[-1]
        start = stop - parameters["thold"]
        if measure.value_at(time, comp_ok, start) < 0.5 * parameters["vhold"]:
            raise ValueError(f"{name}: comp_ok is low where the hold begins, so no false reset could be seen")
        result["falls"] = measure.count_falls(time, comp_ok, 0.5 * parameters["vhold"], start, stop)
        result["pair"] = measure.amplitude(time, gate - vref, frequency, start, stop)
    return result


def pool_map(jobs):
    """Jobs (cost, function, arguments...) on WORKERS threads, dearest first; each result is a value or the exception it raised."""
    def guarded(job):
        try:
            return job[1](*job[2:])
        except (RuntimeError, ValueError, OSError) as error:
            return error

    order = sorted(range(len(jobs)), key=lambda index: -jobs[index][0])
    results = [None] * len(jobs)
    with ThreadPoolExecutor(WORKERS) as executor:
        for index, result in zip(order, executor.map(guarded, [jobs[index] for index in order])):
            results[index] = result
    return results


def cost(frequency, span):
    return span / RATE * frequency if frequency else 0


# page

def commit():
    """Short commit of the checkout, or None where ROOT is not the top of one."""
    try:
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=ROOT, capture_output=True, text=True)
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return None
    if top.returncode != 0 or head.returncode != 0 or Path(top.stdout.strip()).resolve() != ROOT:
        return None
    return head.stdout.strip()


def megahertz(frequency):
    return f"{frequency / 1e6:g}"


def millivolts(value, digits=2):
    return f"{value * 1e3:.{digits}f}"


def plot(path, sweep, transistor, rectify_points, follow_points):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    megahertz_axis = SWEEP / 1e6
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    upper.semilogx(megahertz_axis, sweep["margin"] * 1e3, color="tab:blue", label="model margin")
    upper.semilogx(megahertz_axis, sweep["peak"] * 1e3, color="tab:orange", label="model peak at the rail")
    upper.axhline(0, color="black", linewidth=0.8)
    for frequency, point in transistor.items():
        if isinstance(point, dict):
            upper.plot(frequency / 1e6, point["margin"] * 1e3, "o", color="tab:red")
    upper.plot([], [], "o", color="tab:red", label="transistor margin")
    for frequency, value in follow_points.items():
        if not isinstance(value, Exception):
            upper.plot(frequency / 1e6, (HELD - value) * 1e3, "s", color="tab:purple", markerfacecolor="none")
    upper.plot([], [], "s", color="tab:purple", markerfacecolor="none", label="comparator alone, 50 mV less first fall")
    upper.set_ylabel("mV at the rail")
    upper.legend(fontsize=7, loc="lower right")
    upper.grid(True, which="both", linewidth=0.3)
    upper.set_title(f"{AMPLITUDE * 1e3:g} mV peak on avdd, rail {HELD * 1e3:g} mV above the falling threshold", fontsize=9)

    lower.semilogx(megahertz_axis, sweep["shift"] * 1e3, color="tab:green", label="model DC shift")
    for (amplitude, frequency), value in rectify_points.items():
        if amplitude == AMPLITUDE and not isinstance(value, Exception):
            lower.plot(frequency / 1e6, value * 1e3, "s", color="tab:green", markerfacecolor="none")
    lower.plot([], [], "s", color="tab:green", markerfacecolor="none", label="comparator alone")
    for frequency, point in transistor.items():
        if isinstance(point, dict) and frequency > 10e6:
            lower.plot(frequency / 1e6, point["shift"] * 1e3, "o", color="tab:red")
    lower.plot([], [], "o", color="tab:red", label="transistor, ramp")
    lower.set_xlabel("frequency (MHz)")
    lower.set_ylabel("DC shift (mV)")
    lower.legend(fontsize=7, loc="lower right")
    lower.grid(True, which="both", linewidth=0.3)
    figure.text(0.99, 0.005, "generated by model/injection.py", fontsize=6, ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/injection.py"})
    pyplot.close(figure)


def page(path, parameters, errors, sweep, rectify_points, follow_points, transistor, quiet, failures, elapsed):
    lines = [
        "# Supply injection on avdd",
        "",
        "A sine on avdd reaches the falling threshold along three linear paths. The divider passes it",
        f"to the tap at its DC ratio of {parameters.ratio:.4f} at low frequency and at a higher ratio above about",
        "1 MHz, where the MIM capacitor from the tap to avdd and the rhigh string's own capacitance take over",
        "from the resistors. The input pair's gates are pulled toward the tail, which follows avdd, through",
        "their gate capacitance, so that at high frequency much of the ripple is common to both inputs. The",
        "mirror passes a small current ripple from avdd into the comparator's bias, which moves its offset.",
        "Besides these, the comparator rectifies the ripple on its inputs and supply into a DC shift of its",
        "threshold.",
        "",
        f"The injection is {AMPLITUDE * 1e3:g} mV peak, about 1.5% of the 3.3 V rail. That is the order of the",
        "conducted ripple left on a filtered and decoupled rail, and it equals the distance by which the rail",
        "is held above the falling threshold for the margin, so that at the divider's DC ratio alone the",
        "ripple's troughs just reach the threshold.",
        "",
        "Every figure comes from schematic netlists (`build/xschem/`, `spice/core.spice`) at the typical",
        "corner and 27 C. This page and `doc/injection.png` are generated by `model/injection.py`",
        "(`make injection`), from the decks in `benches/injection/`.",
        "",
        "## Model",
        "",
        "All quantities are referred to the rail. A positive DC shift moves the falling threshold up, toward",
        "the held rail, and a negative margin predicts a false reset.",
        "",
        "| quantity | equation |",
        "|---|---|",
        "| tap over avdd | H = (y_through + s C_top) / (y_upper + y_lower + s (C_top + C_tap)), with the rhigh string a uniform RC line of R and C_line split at the ratio k, y = theta coth(theta) / R_section, y_through = theta csch(theta) / R_section, theta = sqrt(s R_section C_section) |",
        "| pair gates | v = H_source (1 - x) + h x, x = (j f / f_c) / (1 + j f / f_c), H_source = H for the tap side and 0 for vref |",
        "| bias current | Y = g + j 2 pi f C_b, moving the threshold by S Y A |",
        "| peak disturbance | P = A abs(v_tap side - v_vref) / k + S A abs(Y) |",
        "| DC shift | D = K A^2 / abs(1 + j f / f_r) |",
        "| margin | M = 50 mV - P - D |",
        "",
        "| parameter | value | from | largest fit error |",
        "|---|---|---|---|",
        f"| ratio k | {parameters.ratio:.5f} | path_ac, operating point at 3.05 V | |",
        f"| string resistance R | {parameters.resistance / 1e6:.3f} MOhm | path_ac, operating point | |",
        f"| line capacitance C_line | {parameters.line * 1e12:.3f} pF | path_ac, tap | {errors['divider'] * 100:.1f}% of H |",
        f"| tap to avdd C_top | {parameters.top * 1e12:.3f} pF | path_ac, tap | |",
        f"| tap to ground C_tap | {parameters.tap * 1e15:.0f} fF | path_ac, tap | |",
        f"| tap side gate h, f_c | {parameters.gate_level:.3f}, {parameters.gate_corner / 1e6:.0f} MHz | path_ac, gp | {errors['gate']:.3f} of avdd |",
        f"| vref gate h, f_c | {parameters.vref_level:.3f}, {parameters.vref_corner / 1e6:.0f} MHz | path_ac, vref | {errors['vref']:.3f} of avdd |",
        f"| bias g, C_b | {parameters.conductance * 1e9:.2f} nA/V, {parameters.capacitance * 1e15:.3f} fF | path_ac, comparator bias | {errors['bias'] * 100:.0f}% of Y |",
        f"| bias sensitivity S | {parameters.bias_sensitivity * 1e3 / 1e6:.2f} mV/uA | bias_dc, {BIAS_STEP * 100:g}% bias step | |",
        f"| rectification K, f_r | {parameters.gain:.4f} /V, {parameters.corner / 1e6:.1f} MHz | rectify, {len(rectify_points)} points | {errors['rectify'] * 1e3:.3f} mV |",
        "",
        "The divider, gates and bias are fitted over 0.5 to 600 MHz of the ac response. Over the sweep the",
        f"model's ripple at the pair differs from the ac response's own by at most {errors['pair'] * 100:.1f}%. K and f_r are fitted",
        "to the comparator alone (an ideal 1 uA bias, the tap driven with its own ac response) on a 2 mV/us",
        "ramp through its falling trip, at the frequencies where it does not follow the ripple. Below 30 MHz",
        "the DC shift is extrapolated.",
        "",
        "## Sweep",
        "",
        "| frequency (MHz) | tap over avdd | peak P (mV) | DC shift D (mV) | margin M (mV) |",
        "|---|---|---|---|---|",
    ]
    for frequency in TABLE:
        tap = divider_transfer(frequency, parameters.ratio, parameters.resistance, parameters.line, parameters.top, parameters.tap)
        lines.append(
            f"| {megahertz(frequency)} | {abs(tap):.3f} | {millivolts(peak(AMPLITUDE, frequency, parameters), 1)} "
            f"| {millivolts(shift(AMPLITUDE, frequency, parameters), 3)} | {millivolts(margin(AMPLITUDE, frequency, parameters), 1)} |"
        )
    negative = SWEEP[sweep["margin"] < 0]
    lowest = int(np.argmin(sweep["margin"]))
    lines.append("")
    if len(negative):
        lines.append(
            f"Over the {len(SWEEP)} sweep points from 1 to 400 MHz the model's margin is negative at {len(negative)}, "
            f"from {negative[0] / 1e6:.3g} to {negative[-1] / 1e6:.3g} MHz, and lowest at "
            f"{millivolts(sweep['margin'][lowest], 1)} mV near {SWEEP[lowest] / 1e6:.3g} MHz."
        )
    else:
        lines.append(
            f"Over the {len(SWEEP)} sweep points from 1 to 400 MHz the model's margin stays positive, lowest at "
            f"{millivolts(sweep['margin'][lowest], 1)} mV near {SWEEP[lowest] / 1e6:.3g} MHz."
        )
    lines += [
        "",
        "The margin is a bound, because it takes the whole ripple at the pair as seen by the comparator. The",
        "comparator alone follows only part of it, as the first fall on the same ramp shows:",
        "",
        "| frequency (MHz) | model peak P (mV) | comparator alone, first fall above its quiet trip (mV) |",
        "|---|---|---|",
    ]
    for frequency in FOLLOW_FREQUENCIES:
        value = follow_points.get(frequency)
        shown = "failed" if value is None or isinstance(value, Exception) else millivolts(value, 2)
        lines.append(f"| {megahertz(frequency)} | {millivolts(peak(AMPLITUDE, frequency, parameters), 1)} | {shown} |")

    lines += [
        "",
        "## Transistor points",
        "",
        "The divider and the core (`spice/core.spice`) with the bench's PMOS reference on the rail start",
        "from their operating point with the injection on avdd. The rail is ramped down through the falling",
        "trip at 2 mV/us (at 20 mV/us down to the slow window, which begins 80 mV above the quiet trip at",
        "1 MHz and 10 mV above it at 100 MHz), raised to 3.3 V to re-arm the hysteresis, and held",
        f"{HELD * 1e3:g} mV above the quiet trip while comp_ok falls are counted. The transistor shift is the first",
        "fall's rail level less the quiet one, and the transistor margin is 50 mV less that shift.",
        "",
    ]
    if isinstance(quiet, Exception):
        lines.append(f"The quiet ramp failed: {quiet}")
    else:
        lines.append(f"The quiet ramp's first fall is at {quiet:.4f} V.")
    lines += [
        "",
        "| frequency (MHz) | model P (mV) | model D (mV) | model M (mV) | transistor shift (mV) | transistor margin (mV) | pair ripple at the rail (mV) | falls in the hold |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for frequency in TRANSISTOR_FREQUENCIES:
        point = transistor.get(frequency)
        model_columns = (
            f"| {megahertz(frequency)} | {millivolts(peak(AMPLITUDE, frequency, parameters), 1)} "
            f"| {millivolts(shift(AMPLITUDE, frequency, parameters), 3)} | {millivolts(margin(AMPLITUDE, frequency, parameters), 1)} "
        )
        if isinstance(point, dict):
            lines.append(
                model_columns + f"| {millivolts(point['shift'], 3)} | {millivolts(point['margin'], 1)} "
                f"| {millivolts(point['pair'] / parameters.ratio, 1)} | {point['falls']} |"
            )
        else:
            lines.append(model_columns + "| failed | failed | failed | failed |")

    lines += [
        "",
        "## Rectification points",
        "",
        "| frequency (MHz) | amplitude (mV) | DC shift, comparator alone (mV) | fit (mV) |",
        "|---|---|---|---|",
    ]
    for (amplitude, frequency), value in sorted(rectify_points.items(), key=lambda item: (item[0][1], item[0][0])):
        fitted = millivolts(rectification(amplitude, frequency, parameters.gain, parameters.corner), 3)
        shown = "failed" if isinstance(value, Exception) else millivolts(value, 3)
        lines.append(f"| {megahertz(frequency)} | {amplitude * 1e3:g} | {shown} | {fitted} |")

    ratios = []
    for frequency in RECTIFY_FREQUENCIES:
        pair = [rectify_points.get((amplitude, frequency)) for amplitude in RECTIFY_AMPLITUDES]
        if all(isinstance(value, float) and value != 0 for value in pair):
            ratios.append(f"{pair[-1] / pair[0]:.1f} at {megahertz(frequency)} MHz")
    if ratios and len(RECTIFY_AMPLITUDES) == 2:
        scale = (RECTIFY_AMPLITUDES[1] / RECTIFY_AMPLITUDES[0]) ** 2
        lines += ["", f"The larger amplitude's shift over the smaller one's is {', '.join(ratios)}, against {scale:g} for a square law."]

    revision = commit()
    where = f"at commit {revision}" if revision else "in a tree without git metadata, so no commit can be named"
    lines += [
        "",
        "## Run",
        "",
        f"From `make injection` {where}, in {elapsed:.0f} s of wall time with at most {WORKERS} ngspice runs at a",
        "time, each on one thread. The runs' decks and logs are kept in `build/injection/`.",
        "",
    ]
    if failures:
        lines.append("Failures:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every run finished and every measure was found.")
    path.write_text("\n".join(lines) + "\n")


def failure_page(path, failures, elapsed):
    lines = [
        "# Supply injection on avdd",
        "",
        "This page is generated by `model/injection.py` (`make injection`). The last run built no model:",
        "",
    ]
    lines += [f"- {failure}" for failure in failures]
    revision = commit()
    where = f"at commit {revision}" if revision else "in a tree without git metadata"
    lines += ["", f"From `make injection` {where}, after {elapsed:.0f} s."]
    path.write_text("\n".join(lines) + "\n")


def build(failures):
    # tools and netlists
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    for name in NETLISTS:
        if not (ROOT / "build" / "xschem" / f"{name}.spice").is_file():
            raise RuntimeError(f"build/xschem/{name}.spice is missing (make netlists)")
    OUT.mkdir(parents=True, exist_ok=True)

    # operating point, ac response, bias sensitivity; the quiet transistor ramp beside them
    def front():
        ac = run_path_ac()
        vfall_dc, sensitivity = run_bias_dc(ac["ratio"], ac["ibias"])
        return ac, vfall_dc, sensitivity

    quiet_parameters = transistor_parameters(3.0, 0, 1e6)
    quiet_parameters["vslow"] = quiet_parameters["vtop"] - 0.002
    front_result, quiet_result = pool_map([(2, front), (1, transistor_point, "tran_quiet", quiet_parameters)])
    if isinstance(front_result, Exception):
        raise RuntimeError(f"path_ac or bias_dc: {front_result}")
    ac, vfall_dc, sensitivity = front_result
    if isinstance(quiet_result, Exception):
        failures.append(f"tran_quiet: {quiet_result}")
        quiet = quiet_result
    else:
        quiet = quiet_result["vfall"]

    # fits to the ac response
    band = (ac["frequency"] >= 0.5e6) & (ac["frequency"] <= 600e6)
    frequency = ac["frequency"][band]
    line, top, tap, divider_error = fit_divider(frequency, ac["tap"][band], ac["ratio"], ac["resistance"])
    gate_level, gate_corner, gate_error = fit_gate(frequency, ac["gate"][band], ac["tap"][band])
    vref_level, vref_corner, vref_error = fit_gate(frequency, ac["vref"][band], 0)
    conductance, capacitance, bias_error = fit_bias(frequency, ac["bias"][band])
    errors = {"divider": divider_error, "gate": gate_error, "vref": vref_error, "bias": bias_error}

    # the block points take the tap's own ac response, because their shift is sensitive to its phase
    def tap_response(frequency):
        return interpolate(frequency, ac["frequency"], ac["tap"])

    # block points and transistor points
    jobs = []
    keys = []
    for follows, frequencies, amplitudes in [(False, RECTIFY_FREQUENCIES, RECTIFY_AMPLITUDES), (True, FOLLOW_FREQUENCIES, (AMPLITUDE,))]:
        window = "follow" if follows else "rectify"
        parameters = rectify_parameters(ac["ratio"], ac["ibias"], vfall_dc, 0, 0, 1e6, follows)
        jobs.append((cost(1e9, 0.01), rectify_fall, f"{window}_quiet", parameters))
        keys.append((window, 0, 0))
        for frequency in frequencies:
            for amplitude in amplitudes:
                parameters = rectify_parameters(ac["ratio"], ac["ibias"], vfall_dc, tap_response(frequency), amplitude, frequency, follows)
                name = f"{window}_{megahertz(frequency)}meg_{amplitude * 1e3:g}m"
                jobs.append((cost(frequency, parameters["vslow"] - parameters["vbottom"]), rectify_fall, name, parameters))
                keys.append((window, amplitude, frequency))
    if not isinstance(quiet, Exception):
        for frequency in TRANSISTOR_FREQUENCIES:
            parameters = transistor_parameters(quiet, AMPLITUDE, frequency)
            name = f"tran_{megahertz(frequency)}meg"
            jobs.append((3 * cost(frequency, parameters["vslow"] - parameters["vbottom"]), transistor_point, name, parameters))
            keys.append(("tran", AMPLITUDE, frequency))
    results = dict(zip(keys, pool_map(jobs)))

    # shifts against each window's quiet run
    rectify_points = {}
    follow_points = {}
    for (window, amplitude, frequency), value in results.items():
        if window == "tran" or amplitude == 0:
            continue
        reference = results[(window, 0, 0)]
        if isinstance(value, Exception) or isinstance(reference, Exception):
            error = value if isinstance(value, Exception) else reference
            failures.append(f"{window} at {megahertz(frequency)} MHz, {amplitude * 1e3:g} mV: {error}")
            value = error
        else:
            value = value - reference
        (follow_points if window == "follow" else rectify_points)[(amplitude, frequency) if window == "rectify" else frequency] = value

    fitted = [(amplitude, frequency, value) for (amplitude, frequency), value in rectify_points.items() if not isinstance(value, Exception)]
    if len(fitted) < 3:
        raise RuntimeError(f"only {len(fitted)} rectification points finished, too few to fit")
    gain, corner, rectify_error = fit_rectification(*map(np.array, zip(*fitted)))
    errors["rectify"] = rectify_error

    path = RailPath(
        ac["ratio"], ac["resistance"], line, top, tap, gate_level, gate_corner, vref_level, vref_corner,
        conductance, capacitance, sensitivity, gain, corner,
    )
    measured = np.abs(interpolate(SWEEP, ac["frequency"], ac["gate"] - ac["vref"]))
    errors["pair"] = float(np.max(np.abs(np.abs(input_transfer(SWEEP, path)) / measured - 1)))

    transistor = {}
    for frequency in TRANSISTOR_FREQUENCIES:
        point = results.get(("tran", AMPLITUDE, frequency))
        if point is None:
            continue
        if isinstance(point, Exception):
            failures.append(f"transistor point at {megahertz(frequency)} MHz: {point}")
        elif not point["in_window"]:
            failures.append(f"transistor point at {megahertz(frequency)} MHz: comp_ok fell above the slow window, at {point['vfall']:.4f} V")
            point = RuntimeError("fell above the slow window")
        else:
            point["shift"] = point["vfall"] - quiet
            point["margin"] = HELD - point["shift"]
        transistor[frequency] = point
    return path, errors, rectify_points, follow_points, transistor, quiet


def main():
    start = time.time()
    failures = []
    try:
        path, errors, rectify_points, follow_points, transistor, quiet = build(failures)
    except (RuntimeError, ValueError, OSError) as error:
        failures.append(str(error))
        failure_page(PAGE, failures, time.time() - start)
        print(f"injection: failed: {error}", file=sys.stderr)
        return 1

    sweep = {
        "peak": peak(AMPLITUDE, SWEEP, path),
        "shift": shift(AMPLITUDE, SWEEP, path),
        "margin": margin(AMPLITUDE, SWEEP, path),
    }
    with open(OUT / "sweep.csv", "w") as table:
        table.write("frequency_hz,peak_v,dc_shift_v,margin_v\n")
        for row in zip(SWEEP, sweep["peak"], sweep["shift"], sweep["margin"]):
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")
    plot(FIGURE, sweep, transistor, rectify_points, follow_points)
    page(PAGE, path, errors, sweep, rectify_points, follow_points, transistor, quiet, failures, time.time() - start)

    for frequency, value in zip(SWEEP, sweep["margin"]):
        print(f"{frequency / 1e6:8.2f} MHz  peak {peak(AMPLITUDE, frequency, path) * 1e3:7.2f} mV  shift {shift(AMPLITUDE, frequency, path) * 1e3:8.4f} mV  margin {value * 1e3:7.2f} mV")
    for frequency, point in transistor.items():
        if isinstance(point, dict):
            print(f"transistor {frequency / 1e6:g} MHz: shift {point['shift'] * 1e3:.3f} mV, margin {point['margin'] * 1e3:.1f} mV, falls in the hold {point['falls']}")
    for failure in failures:
        print(f"injection: {failure}", file=sys.stderr)
    print(f"injection: {time.time() - start:.0f} s, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
