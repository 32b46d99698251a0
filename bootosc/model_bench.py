"""Real-number model against the whole oscillator"""

import re
import subprocess
import sys
from pathlib import Path

from . import calibration, measure, model_params, post, spice, trim_bench
from .measure import MeasureError

CODE = 8
STOP_NS = 300

# Rising edges 6 to 11 after enable: settled to 0.05% at every corner, and reached by 240 ns at the slow one
FIRST_EDGE = 6
LAST_EDGE = 11


def edge_period_s(rising_edges):
    """Mean period from rising edge FIRST_EDGE to LAST_EDGE, counted from 1."""
    if len(rising_edges) < LAST_EDGE:
        raise MeasureError(f"{len(rising_edges)} full-swing rising edges, fewer than the {LAST_EDGE} that the period takes")
    return (rising_edges[LAST_EDGE - 1] - rising_edges[FIRST_EDGE - 1]) / (LAST_EDGE - FIRST_EDGE)


def osc_period_s(path, vdd):
    wave = measure.read_wrdata(path, ["v(clk)"])
    return edge_period_s(measure.full_swing_edges(wave["time"], wave["v(clk)"], vdd, rising=True))


def model_period_s(log):
    """The period that the model testbench prints."""
    found = re.findall(r"(?m)^period_ns = (\S+)$", log)
    if len(found) != 1:
        raise MeasureError(f"the model testbench printed {len(found)} periods, not one")
    try:
        value = float(found[0]) * 1e-9
    except ValueError:
        raise MeasureError(f"the model testbench printed period_ns = {found[0]}") from None
    if not value > 0:
        raise MeasureError(f"the model testbench printed a period of {found[0]} ns")
    return value


def frequency_error_pct(model_period, osc_period):
    """|f_model - f_osc| / f_osc, in percent."""
    if not (model_period > 0 and osc_period > 0):
        raise MeasureError("a period is missing")
    return abs(osc_period / model_period - 1) * 100


def model_first_edge_ns(log):
    """The first edge after enable or wake-up that the model testbench prints."""
    found = re.findall(r"(?m)^first_edge_ns = (\S+)$", log)
    if len(found) != 1:
        raise MeasureError(f"the model testbench printed {len(found)} first edges, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"the model testbench printed first_edge_ns = {found[0]}") from None
    if not value > 0:
        raise MeasureError(f"the model testbench printed a first edge at {found[0]} ns")
    return value


def run_model(folder, parameter_file, temperature, wake_ns=None):
    """Compile and run the model testbench in Icarus, and return its log; a failed step raises MeasureError.

    With wake_ns the model starts in power-down with en high, and pd falls at 5 ns.
    """
    name = "model_tb" if wake_ns is None else "model_wake_tb"
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    wake = [] if wake_ns is None else ["-Pmodel_tb.POWER_DOWN=1", f"-Pmodel_tb.WAKE_NS={wake_ns:.6f}"]
    stop_ns = STOP_NS + (wake_ns or 0.0)
    compile_command = ["iverilog", "-g2012", "-o", str(image), f'-DPARAMETER_FILE="{parameter_file}"',
                       f"-Pmodel_tb.CODE={CODE}", f"-Pmodel_tb.TEMPERATURE_C={temperature:.6g}",
                       f"-Pmodel_tb.FIRST_EDGE={FIRST_EDGE}", f"-Pmodel_tb.LAST_EDGE={LAST_EDGE}",
                       f"-Pmodel_tb.STOP_NS={stop_ns:.1f}", *wake,
                       str(spice.ROOT / "benches" / "model_tb.sv"), str(spice.ROOT / "rtl" / "boot_osc_model.sv")]
    print(f"run {name}", flush=True)
    text = ""
    for command in (compile_command, ["vvp", "-n", str(image)]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        text += done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|.*: error:)", done.stdout + done.stderr):
            print(text[-3000:], file=sys.stderr)
            raise MeasureError(f"{command[0]} failed; see {log}")
    return text


def wake_ns(folder, header):
    """The bias tree's restart time at this corner, from power-down release to its ready output."""
    text = spice.run(spice.block_deck(spice.ROOT / "benches" / "bias_restart.sp", header), folder, "bias_restart")
    return model_params.printed(text, "ready_ns")


def calibration_lock(parameter_file, folder):
    """The calibration controller's lock with the model at this corner's parameters."""
    code, error, lock_us = calibration.lock(parameter_file, folder)
    print(f"calibration locks to code {code} at {error:.3f}% after {lock_us:.1f} us", flush=True)
    return {"lock_code": code, "lock_error_pct": error, "lock_us": lock_us}


def figures(folder):
    vdd = post.supply()
    temperature = float(post.setting("TEMP"))

    # Measure the parameters and write the model's file
    parameters = model_params.measure(folder)
    parameter_file = folder / "model_parameters.txt"
    model_params.write_file(parameter_file, [parameters])

    # Run the model and the whole oscillator at code 8
    model = model_period_s(run_model(folder, parameter_file, temperature))
    spice.run(trim_bench.deck(spice.header(), [(CODE, "osc.txt")], STOP_NS, "whole oscillator for the model"), folder, "osc")
    osc = osc_period_s(folder / "osc.txt", vdd)

    found = {
        "freq_error_pct": frequency_error_pct(model, osc),
        "model_freq_mhz": 1e-6 / model,
        "osc_freq_mhz": 1e-6 / osc,
        "current_ua": parameters.current_a * 1e6,
        "threshold_mv": parameters.threshold_v * 1e3,
        "offset_mv": parameters.offset_v * 1e3,
        "ripple_mv": parameters.ripple_v * 1e3,
        "start_mv": parameters.start_v * 1e3,
        "loop_delay_ns": parameters.loop_delay_s * 1e9,
        "ramp_code8_ns": parameters.ramp_s(CODE) * 1e9,
        "c_code0_pf": parameters.capacitance_f[0] * 1e12,
        "c_code8_pf": parameters.capacitance_f[8] * 1e12,
        "c_code15_pf": parameters.capacitance_f[15] * 1e12,
    }
    found |= calibration_lock(parameter_file, folder)

    # Wake the model from power-down after the bias tree's restart time
    wake = wake_ns(folder, spice.header())
    found["wake_ready_ns"] = wake
    found["wake_first_edge_ns"] = model_first_edge_ns(run_model(folder, parameter_file, temperature, wake))
    return found


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder()))
