"""The model bench: block runs at one corner, the model's prediction and the transistors' falling threshold."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, monitor  # noqa: E402

VREF = 1.2
REFERENCE_CURRENT = 10e-6
EMI_FREQUENCY = 1e6
EMI_QUIET = (10e-6, 20e-6)
EMI_INJECTED = (32e-6, 42e-6)
FALSE_TRIP_MARGIN = 50e-3


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def deck(folder, name, title, bodies, extra=""):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {body}" for body in bodies]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + extra + ".end\n")
    return path


def start(folder, path):
    log = open(folder / f"{path.stem}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, process, name, needed=True):
    """The run's log; a run that failed ends the bench, or gives None where it is not needed."""
    status = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|.*failed!)", line)]
    if status != 0 or errors:
        message = f"the {name} run failed ({errors[0].strip() if errors else f'exit {status}'}), see {name}.log"
        if needed:
            fail(message)
        print(f"model: {message}", file=sys.stderr)
        return None
    return log


# decks from the project's own benches, with their models and cells taken from the corner

def stripped(source, folder, name):
    """A bench deck without its title, models and cell netlists, its includes made absolute."""
    lines = []
    for line in source.read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            target = (source.parent / words[1]).resolve()
            if target.parent.name == "xschem" or target.name == "core.spice":
                continue
            line = f".include {target}"
        if words and words[0].lower() == ".end":
            continue
        lines.append(line)
    path = folder / f"{name}_body.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def first_fall(source, folder, name):
    """The trip deck run to the end of its trimmed fall, measuring the falling threshold alone.

    The stimulus and the step cap are the trip bench's own; the control block keeps its
    save and tran lines, the tran stopped at the deck's t_trimmed_end, and its vfall_v measure.
    """
    body = stripped(source, folder, name)
    lines, control, inside = [], [], False
    for line in body.read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".control"]:
            inside = True
            continue
        if words[:1] == [".endc"]:
            inside = False
            continue
        (control if inside else lines).append(line)
    kept = {}
    for line in control:
        words = line.split()
        if not words:
            continue
        if words[0] in ("set", "save") and words[0] not in kept:
            kept[words[0]] = line
        elif words[0] == "tran" and len(words) == 5:
            kept["tran"] = " ".join([words[0], words[1], "$&t_trimmed_end", words[3], words[4]])
        elif words[:3] == ["meas", "tran", "vfall_v"]:
            kept["meas"] = line
    missing = [key for key in ("set", "save", "tran", "meas") if key not in kept]
    if missing:
        fail(f"{source.name}: the control block lacks its {', '.join(missing)} line")
    if not any(line.split()[:2] == [".csparam", "t_trimmed_end={t_trimmed_end}"] for line in lines):
        fail(f"{source.name} gives no t_trimmed_end to stop the transistor run at")
    lines += [".control", kept["set"], kept["save"], kept["tran"], kept["meas"], ".endc"]
    body.write_text("\n".join(lines) + "\n")
    return body


# figures

def read_front(path):
    if not path.is_file():
        fail(f"{path.name} is missing")
    figures = {"after_high": {}, "after_low": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words and words[0] == "decision" and len(words) == 4:
                code, after, level = int(float(words[1])), int(float(words[2])), float(words[3])
                if code not in (0, 31):
                    figures["after_high" if after == 0 else "after_low"][code] = level > 0.5
                elif (code == 0) != (level > 0.5):
                    fail(f"{path.name}:{number}: code {code} did not set comp_ok {'high' if code == 0 else 'low'}")
            elif len(words) == 2:
                figures[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            fail(f"{path.name}:{number}: not a figure: {line!r}")
    needed = ["ratio", "vref", "fall16", "fall17", "fall16_step", "istep", "rise16", "fall16_ramp"]
    missing = [name for name in needed if name not in figures]
    if missing:
        fail(f"{path.name} lacks {', '.join(missing)}")
    return figures


def read_noise(path):
    try:
        frequency, (output, inputs) = measure.read_wrdata(path, 2)
    except (OSError, ValueError) as error:
        fail(str(error))
    return frequency, output, output / inputs


def read_printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        fail(f"the trip run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        fail(f"the trip run printed {name} = {found[0]}")


def first_stage_output(netlist):
    text = Path(netlist).read_text()
    if re.search(r"\bxcmp_o1\b", text):
        return "v(xdut.xcmp_o1)"
    if re.search(r"^\s*xcmp\b", text, re.MULTILINE | re.IGNORECASE):
        return "v(xdut.xcmp.o1)"
    fail("the core's netlist has no first-stage output o1")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benches = ROOT / "benches"

    # transistors: the trip bench's deck to the end of its trimmed fall, beside the block runs
    trip = deck(folder, "trip", "model: transistor trip run", [first_fall(benches / "trip.sp", folder, "trip")])
    trip_run = start(folder, trip)

    # blocks: front end and the mirror under injection
    front = deck(folder, "front", "model: front-end block runs", [benches / "model" / "front.sp"])
    front_run = start(folder, front)
    finish(folder, front_run, "front")
    emi = deck(folder, "emi", "model: mirror under injection", [stripped(benches / "core_emi.sp", folder, "emi")])
    emi_run = start(folder, emi)
    figures = read_front(folder / "front.txt")

    # noise at the static trip
    rail = (VREF + figures["fall16"]) / figures["ratio"]
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        f"noise {first_stage_output(os.environ['SIGNOFF_NETLIST'])} vrail dec 20 10 1g",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum inoise_spectrum",
        ".endc",
        "",
    ])
    noise = deck(folder, "noise", "model: noise at the trip", [benches / "model" / "noise.sp"],
                 f".param vnoise_rail={rail:.9g}\n" + control)
    finish(folder, start(folder, noise), "noise")
    frequency, output_density, gain = read_noise(folder / "noise.txt")

    finish(folder, emi_run, "emi")
    try:
        time, (current,) = measure.read_wrdata(folder / "core_emi_dly.txt", 1)
        dc_shift = measure.dc_shift(time, current, EMI_FREQUENCY, EMI_QUIET, EMI_INJECTED)
        ripple = measure.amplitude(time, current, EMI_FREQUENCY, *EMI_INJECTED)
        mirror_current = abs(measure.dc_level(time, current, EMI_FREQUENCY, *EMI_QUIET))
    except (OSError, ValueError) as error:
        fail(str(error))

    # The model's own figures stand without the transistor run. Where that run gives no
    # falling threshold, the agreement figures are not printed, and their row has no value.
    trip_log = finish(folder, trip_run, "trip", needed=False)
    vfall_transistor = None if trip_log is None else read_printed(trip_log, "vfall_v")

    # the model
    prediction = monitor.predict(figures, VREF)
    sensitivity = (figures["fall16_step"] - figures["fall16"]) / figures["istep"]
    emi_shift = monitor.emi_threshold_shift(sensitivity, dc_shift, ripple, mirror_current,
                                            REFERENCE_CURRENT, figures["ratio"])
    sigma, crossing_rate = monitor.noise_at_rail(frequency, output_density, gain)
    log_rate = monitor.log10_false_trip_rate(FALSE_TRIP_MARGIN, sigma, crossing_rate)

    printed = {
        "ratio": figures["ratio"],
        "offset16_mv": prediction["offset_mid"] * 1e3,
        "lsb_mv": prediction["step"] * 1e3,
        "cal_offset16_mv": prediction["cal_offset_mid"] * 1e3,
        "dead_band_mv": prediction["dead_band"] * 1e3,
        "dynamic_mv": prediction["dynamic"] * 1e3,
        "code": prediction["code"],
        "offset_mv": prediction["offset"] * 1e3,
        "vfall_v": prediction["vfall"],
        "hyst_mv": prediction["hysteresis"] * 1e3,
        "bias_sensitivity_mv_per_ua": sensitivity * 1e3 * 1e-6,
        "mirror_dc_shift_na": abs(dc_shift) * 1e9,
        "mirror_ripple_na": ripple * 1e9,
        "emi_vfall_shift_mv": emi_shift * 1e3,
        "noise_rail_uv": sigma * 1e6,
        "noise_crossing_rate_mhz": crossing_rate * 1e-6,
        "log10_false_trip_rate": log_rate,
    }
    if vfall_transistor is not None:
        printed["vfall_transistor_v"] = vfall_transistor
        printed["vfall_error_mv"] = abs(prediction["vfall"] - vfall_transistor) * 1e3
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
