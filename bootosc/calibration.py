"""Icarus runs of the calibration controller"""

import math
import re
import subprocess
import sys
from pathlib import Path

from . import model_params
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "boot_osc_model.sv", ROOT / "rtl" / "calibration.sv"]
BENCH = ROOT / "benches" / "calibration_tb.sv"
RESET_TEST = ROOT / "benches" / "calibration_reset_tb.sv"

GLITCHES = ("runt", "missing_edge", "extra_edge")
CALIBRATION_WINDOWS = 10
GLITCH_CASES = tuple(f"{kind}_window_{window}" for kind in GLITCHES for window in range(1, CALIBRATION_WINDOWS + 1))
GLITCH_CASES += tuple(f"{kind}_tracking" for kind in GLITCHES)
CASES = ("lock_typical", "warm_up", "disable_mid_window", "reset_reference_levels", "hold_across_disable",
         *GLITCH_CASES, "search_windows_disagree", "reference_stopped", "power_down_mid_window",
         "code_at_rising_edge")
# The testbench runs whole ("all") or as four parts side by side. Every part first locks at 27 C as
# lock_typical and closes with code_at_rising_edge over its own run; main holds the other cases
# but the glitches, and each other part the glitches of its kind.
PARTS = ("main", *GLITCHES)
SHARED_CASES = ("lock_typical", "code_at_rising_edge")
LOCK_FIGURES = ("lock_code", "lock_error_pct", "lock_time_us")
PRINTED = (*LOCK_FIGURES, "tracking_moves")
FIGURES = (*PRINTED, "glitch_lock_error_pct", "tracking_band_counts")
TROUBLE = re.compile(r"(?m)^(FATAL|ERROR|.*: error:|.*: syntax error|.*: Unable to)")


def number(text, what):
    """A finite number from a result line, or MeasureError."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} = {text} is not a number")
    return value


def single(pattern, text, what):
    """The one match of pattern in text; none or several raise MeasureError."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise MeasureError(f"the log has {len(found)} {what} lines, not one")
    return found[0]


# Result lines

def part_cases(part):
    """The cases that one run of the testbench reports, in order."""
    if part == "all":
        return CASES
    if part == "main":
        return tuple(name for name in CASES if name not in GLITCH_CASES)
    if part in GLITCHES:
        return ("lock_typical", *(name for name in GLITCH_CASES if name.startswith(f"{part}_")), "code_at_rising_edge")
    raise MeasureError(f"the testbench has no part {part}")


def read_part(text, part="all"):
    """Cases, failed checks, figures, glitch errors and bands of one run of the testbench.

    A lock figure is None when the run's 27 C lock failed, which that case counts as a failure.
    """
    if not re.search(r"(?m)^bench done$", text):
        raise MeasureError(f"the testbench's part {part} did not finish")
    expected = part_cases(part)
    cases = {}
    for name, verdict, rest in re.findall(r"(?m)^case (\S+): (pass|FAIL)(.*)$", text):
        if name in cases:
            raise MeasureError(f"case {name} is reported twice")
        passed = re.fullmatch(r", (\d+) checks", rest)
        failed = re.fullmatch(r", (\d+) of (\d+) checks failed", rest)
        if verdict == "pass" and passed:
            cases[name] = 0
        elif verdict == "FAIL" and failed and 0 < int(failed.group(1)) <= int(failed.group(2)):
            cases[name] = int(failed.group(1))
        else:
            raise MeasureError(f"unreadable verdict of case {name}: {verdict}{rest}")
    missing = [name for name in expected if name not in cases]
    extra = [name for name in cases if name not in expected]
    if missing or extra:
        raise MeasureError(f"part {part}: cases missing: {', '.join(missing) or 'none'}; "
                           f"unknown: {', '.join(extra) or 'none'}")
    failures = int(number(single(r"^failures = (\S+)$", text, "failures"), "failures"))
    if failures != sum(cases.values()):
        raise MeasureError(f"failures = {failures}, but the cases failed {sum(cases.values())} checks")
    figures = {}
    for name in PRINTED:
        value = single(rf"^figure {name} = (\S+)$", text, name)
        if value == "none" and name in LOCK_FIGURES and cases["lock_typical"] > 0:
            figures[name] = None
        else:
            figures[name] = number(value, name)
    errors = {}
    for name, value in re.findall(r"^glitch (\S+) error_pct = (\S+)$", text, flags=re.M):
        if name not in GLITCH_CASES or name not in expected:
            raise MeasureError(f"a glitch error line names the case {name}, which part {part} does not run")
        if name in errors:
            raise MeasureError(f"case {name} has two glitch error lines")
        errors[name] = abs(number(value, f"glitch error of {name}"))
    bands = {}
    for name, value in re.findall(r"^band (\S+) = (\S+)$", text, flags=re.M):
        if name not in expected:
            raise MeasureError(f"a band line names the case {name}, which part {part} does not run")
        value = number(value, f"band of {name}")
        if value < 0 or value != int(value):
            raise MeasureError(f"band of {name} = {value} is not a count")
        bands[name] = max(bands.get(name, 0), int(value))
    if cases["lock_typical"] == 0 and "lock_typical" not in bands:
        raise MeasureError(f"the 27 C lock of part {part} passed without a band line")
    return {"failures": failures, "cases": cases, "figures": figures, "errors": errors, "bands": bands}


def parse_bench(texts):
    """Failed checks, each case's verdict and the figures, from the whole bench's log or its parts' logs.

    texts is one log of the whole bench, or a mapping from each of PARTS to its log. A case that
    every part runs counts the failed checks of all of them. The parts' 27 C locks are one run
    each of the same start, so they must give the same lock figures; the moves add up.
    """
    if isinstance(texts, str):
        texts = {"all": texts}
    if set(texts) != {"all"} and set(texts) != set(PARTS):
        raise MeasureError(f"the bench's logs are of {', '.join(sorted(texts)) or 'nothing'}, "
                           f"not of the whole bench or of {', '.join(PARTS)}")
    runs = {part: read_part(text, part) for part, text in texts.items()}
    cases = {}
    for run in runs.values():
        for name, failed in run["cases"].items():
            cases[name] = cases.get(name, 0) + failed
    failures = sum(run["failures"] for run in runs.values())

    found = {}
    for name in LOCK_FIGURES:
        values = {run["figures"][name] for run in runs.values()}
        if len(values) != 1:
            raise MeasureError(f"the parts' 27 C locks disagree on {name}: {sorted(map(str, values))}")
        value = values.pop()
        if value is not None:
            found[name] = value
    found["tracking_moves"] = sum(run["figures"]["tracking_moves"] for run in runs.values())

    errors = {name: error for run in runs.values() for name, error in run["errors"].items()}
    silent = [name for name in GLITCH_CASES if cases[name] == 0 and name not in errors]
    if silent:
        raise MeasureError(f"glitch cases that passed without an error line: {', '.join(silent)}")
    if errors:
        worst = max(errors, key=errors.get)
        found["glitch_lock_error_pct"], found["glitch_case"] = errors[worst], worst
    bands = {}
    for run in runs.values():
        for name, band in run["bands"].items():
            bands[name] = max(bands.get(name, 0), band)
    if bands:
        widest = max(bands, key=bands.get)
        found["tracking_band_counts"], found["band_case"] = bands[widest], widest
    return {"failures": failures, "cases": cases, **found}


def parse_reset(text):
    """Unknown outputs and the number of samples that the reset test prints."""
    if not re.search(r"(?m)^reset done$", text):
        raise MeasureError("the reset test did not finish")
    unknown = number(single(r"^unknown_outputs = (\S+)$", text, "unknown_outputs"), "unknown_outputs")
    samples = number(single(r"^samples = (\S+)$", text, "samples"), "samples")
    if not 0 <= unknown <= 5 or unknown != int(unknown):
        raise MeasureError(f"unknown_outputs = {unknown} is not a count of the five output bits")
    if samples < 1:
        raise MeasureError("the reset test sampled no output")
    return {"unknown_outputs": int(unknown), "samples": int(samples)}


def parse_lock(text):
    """(code, error_pct, lock_us) of a lock run; error_pct is the magnitude from 50 MHz."""
    if not re.search(r"(?m)^lock done$", text):
        raise MeasureError("the lock run did not finish")
    if re.search(r"(?m)^lock none$", text):
        raise MeasureError("the controller did not lock")
    code = number(single(r"^lock code = (\S+)$", text, "lock code"), "lock code")
    error = number(single(r"^lock error_pct = (\S+)$", text, "lock error_pct"), "lock error_pct")
    time = number(single(r"^lock time_us = (\S+)$", text, "lock time_us"), "lock time_us")
    if code != int(code) or not 0 <= code <= 15:
        raise MeasureError(f"lock code = {code} is not a trim code")
    if not time > 0:
        raise MeasureError(f"lock time_us = {time} is not a time after reset")
    return int(code), abs(error), time


# Icarus

def icarus(command, folder, log):
    """Run one Icarus step, append its output to log, and raise MeasureError when it fails."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    text = done.stdout + done.stderr
    with open(log, "a") as stream:
        stream.write(text)
    if done.returncode != 0 or TROUBLE.search(text):
        print(text[-3000:], file=sys.stderr)
        raise MeasureError(f"{Path(command[0]).name} failed with exit code {done.returncode}; see {log}")
    return text


def compile_bench(bench, parameter_file, folder, name):
    """Compile bench with the model and the controller; return its image and its log."""
    folder = Path(folder).resolve()
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise MeasureError(f"{parameter_file}: no such parameter file")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    log.write_text("")
    icarus(["iverilog", "-g2012", "-o", str(image), f'-DMODEL_PARAMETERS="{parameter_file}"',
            str(bench), *map(str, RTL)], folder, log)
    return image, log


def simulate(bench, parameter_file, folder, name, plusargs=()):
    """Compile bench with the model and the controller, run it, and return what it printed."""
    print(f"run {name}", flush=True)
    image, log = compile_bench(bench, parameter_file, folder, name)
    return icarus(["vvp", "-n", str(image), *plusargs], image.parent, log)


def simulate_parts(bench, parameter_file, folder, name):
    """Compile bench once and run each of PARTS side by side, one vvp each; return their logs' texts."""
    image, _ = compile_bench(bench, parameter_file, folder, name)
    runs = {}
    for part in PARTS:
        log = image.parent / f"{name}_{part}.log"
        print(f"run {name} part {part}", flush=True)
        stream = open(log, "w")
        try:
            process = subprocess.Popen(["vvp", "-n", str(image), f"+mode={part}"], cwd=image.parent, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            stream.close()
            for started, other, _ in runs.values():
                started.kill()
                started.wait()
                other.close()
            raise MeasureError("vvp is not installed") from None
        runs[part] = (process, stream, log)
    texts, trouble = {}, []
    for part, (process, stream, log) in runs.items():
        code = process.wait()
        stream.close()
        texts[part] = log.read_text(errors="replace")
        if code != 0 or TROUBLE.search(texts[part]):
            print(texts[part][-3000:], file=sys.stderr)
            trouble.append(f"part {part} exit code {code}, see {log}")
    if trouble:
        raise MeasureError(f"vvp failed: {'; '.join(trouble)}")
    return texts


def run_bench(parameter_file, folder):
    return parse_bench(simulate_parts(BENCH, parameter_file, folder, "calibration_tb"))


def run_reset(parameter_file, folder):
    return parse_reset(simulate(RESET_TEST, parameter_file, folder, "calibration_reset_tb"))


def lock(parameter_file, folder, temperature=None):
    """(code, error_pct, lock_us) of the controller with the model held at one temperature.

    The temperature defaults to that of the file's first set. error_pct is the magnitude of the
    error from 50 MHz over the window after lock, and lock_us the time from reset release.
    """
    if temperature is None:
        temperature = model_params.read_file(parameter_file)[0].temperature_c
    text = simulate(BENCH, parameter_file, folder, "calibration_lock",
                    ["+mode=lock", f"+temperature={temperature:.6g}"])
    return parse_lock(text)
