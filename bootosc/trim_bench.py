"""Trim sweep and drift of the whole oscillator"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, post, spice

TARGET_MHZ = 50.0
CODES = range(16)
STOP_NS = 170

# Two ngspice sessions of one thread run at once, so the longest bench of CI takes half the time
SESSIONS = 2

DRIFT_POINTS = [(1.08, -40), (1.08, 105), (1.32, -40), (1.32, 105), (1.2, -40), (1.2, 105)]


def deck(header, runs, stop_ns, title="trim sweep"):
    """One session that runs a transient for each (code, file) in turn and writes its clock to the file."""
    steps = []
    for code, file in runs:
        steps += [f"alterparam code={code}", "reset", f"tran 10p {stop_ns}n", f"wrdata {file} v(clk)"]
    return "\n".join([
        f"* {title}",
        header,
        f'.include "{post.setting("NETLIST")}"',
        spice.top_level(),
        spice.bench_body("osc.sp"),
        ".save v(clk)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *steps,
        ".endc",
        ".end",
    ])


def run_all(jobs, folder):
    """Run (deck text, name) pairs, SESSIONS at a time; the first failure is raised."""
    with ThreadPoolExecutor(SESSIONS) as pool:
        list(pool.map(lambda job: spice.run(job[0], folder, job[1]), jobs))


def frequency_mhz(path, vdd):
    """Mean frequency over the last five cycles of one run."""
    wave = measure.read_wrdata(path, ["v(clk)"])
    rises = measure.full_swing_edges(wave["time"], wave["v(clk)"], vdd, rising=True)
    return measure.final_frequency_hz(rises, cycles=5) / 1e6


def figures(folder):
    vdd = post.supply()

    # Sweep the codes at the corner's supply and temperature
    halves = [CODES[0::2], CODES[1::2]]
    run_all([(deck(spice.header(), [(code, f"trim_{code}.txt") for code in half], STOP_NS), f"trim_sweep_{index}")
             for index, half in enumerate(halves)], folder)
    frequencies = [frequency_mhz(folder / f"trim_{code}.txt", vdd) for code in CODES]
    code, error = measure.best_code(frequencies, TARGET_MHZ)
    found = {f"freq_code{k}_mhz": value for k, value in enumerate(frequencies)}
    found |= {"best_code": code, "error_pct": error, "step_max_pct": measure.largest_step_pct(frequencies)}

    # Hold the best code over supply and temperature
    names = {f"drift_{supply:g}V_{temperature:g}C".replace("-", "m").replace(".", "p"): (supply, temperature)
             for supply, temperature in DRIFT_POINTS}
    run_all([(deck(spice.header(temp=temperature, vdd=supply), [(code, f"{name}.txt")], STOP_NS), name)
             for name, (supply, temperature) in names.items()], folder)
    drift = {}
    for name, (supply, _) in names.items():
        drift[name] = frequency_mhz(folder / f"{name}.txt", supply)
        found[f"{name}_mhz"] = drift[name]
    deviation, worst = measure.worst_drift_pct(frequencies[code], drift)
    found |= {"drift_pct": deviation}
    print(f"worst drift at {worst}")
    return found


if __name__ == "__main__":
    post.main(lambda: figures(Path(post.setting("DIR"))))
