"""Calibration controller bench on the real-number model"""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import calibration, model_params, post
from .measure import MeasureError

TEMPERATURES = (-40.0, 27.0, 105.0)


def simulate_parameters(folder):
    """Parameter sets of the typical corner at each temperature, from the block benches."""
    process = post.setting("PROCESS")
    if process != "tt":
        raise MeasureError(f"the parameters must come from the typical corner, and signoff gave process {process}")
    # The three temperatures run side by side, one ngspice run each, in files named by temperature
    print(f"block benches at {', '.join(f'{one:g}' for one in TEMPERATURES)} C, side by side", flush=True)
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        sets = list(pool.map(lambda temperature: model_params.measure(folder, temperature=temperature), TEMPERATURES))
    parameter_file = folder / "model_parameters.txt"
    model_params.write_file(parameter_file, sets)
    for one in sets:
        print(f"model at {one.temperature_c:g} C: code 8 at {0.5e-6 / one.half_period_s(8):.3f} MHz", flush=True)
    return parameter_file


def figures(folder, parameter_file=None):
    folder.mkdir(parents=True, exist_ok=True)
    if parameter_file is None:
        parameter_file = simulate_parameters(folder)
    else:
        print(f"parameters from {parameter_file}, not simulated here", flush=True)

    # Run the self-checking bench and the reset test
    bench = calibration.run_bench(parameter_file, folder)
    for name, failed in bench["cases"].items():
        print(f"case {name}: {'pass' if failed == 0 else f'{failed} failed checks'}", flush=True)
    if "glitch_case" in bench:
        print(f"worst glitch: {bench['glitch_lock_error_pct']:.3f}% from 50 MHz in case {bench['glitch_case']}",
              flush=True)
    if "band_case" in bench:
        print(f"widest band: {bench['tracking_band_counts']} counts in case {bench['band_case']}", flush=True)
    reset = calibration.run_reset(parameter_file, folder)
    print(f"reset test: {reset['samples']} samples", flush=True)

    found = {"failures": bench["failures"], "unknown_outputs": reset["unknown_outputs"]}
    found |= {name: bench[name] for name in calibration.FIGURES if name in bench}
    if "lock_error_pct" in found:
        found["lock_error_pct"] = abs(found["lock_error_pct"])
    return found


def main():
    parser = argparse.ArgumentParser(description="Calibration controller bench; through signoff it simulates the blocks.")
    parser.add_argument("--parameters", type=Path, help="a parameter file to use instead of the block benches")
    parser.add_argument("--out", type=Path, help="run folder when not run through signoff")
    arguments = parser.parse_args()
    if arguments.parameters is not None and arguments.out is None:
        parser.error("--parameters needs --out")
    parameter_file = arguments.parameters.resolve() if arguments.parameters is not None else None
    post.main(lambda: figures(arguments.out or post.run_folder(), parameter_file))


if __name__ == "__main__":
    main()
