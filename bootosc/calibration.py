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

CASES = ("lock_typical", "warm_up", "disable_mid_window", "reset_reference_levels", "hold_across_disable",
         "code_at_rising_edge")
FIGURES = ("lock_code", "lock_error_pct", "lock_us", "tracking_moves")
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

def parse_bench(text):
    """Failed checks, each case's verdict and the figures that the testbench prints."""
    if not re.search(r"(?m)^bench done$", text):
        raise MeasureError("the testbench did not finish")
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
    missing = [name for name in CASES if name not in cases]
    extra = [name for name in cases if name not in CASES]
    if missing or extra:
        raise MeasureError(f"cases missing: {', '.join(missing) or 'none'}; unknown: {', '.join(extra) or 'none'}")
    failures = int(number(single(r"^failures = (\S+)$", text, "failures"), "failures"))
    if failures != sum(cases.values()):
        raise MeasureError(f"failures = {failures}, but the cases failed {sum(cases.values())} checks")
    # The lock figures are none when the 27 C case found no lock, which that case counts as a failure
    found = {}
    for name in FIGURES:
        value = single(rf"^figure {name} = (\S+)$", text, name)
        if value == "none" and name != "tracking_moves" and cases["lock_typical"] > 0:
            continue
        found[name] = number(value, name)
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


def simulate(bench, parameter_file, folder, name, plusargs=()):
    """Compile bench with the model and the controller, run it, and return what it printed."""
    folder = Path(folder).resolve()
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise MeasureError(f"{parameter_file}: no such parameter file")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    log.write_text("")
    print(f"run {name}", flush=True)
    icarus(["iverilog", "-g2012", "-o", str(image), f'-DMODEL_PARAMETERS="{parameter_file}"',
            str(bench), *map(str, RTL)], folder, log)
    return icarus(["vvp", "-n", str(image), *plusargs], folder, log)


def run_bench(parameter_file, folder):
    return parse_bench(simulate(BENCH, parameter_file, folder, "calibration_tb"))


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
