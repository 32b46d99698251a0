"""Start of steady oscillation from recovery_q1.txt and recovery_q0.txt"""

from . import measure, post


def figures(folder, vdd):
    starts = {}
    for state in ("q1", "q0"):
        wave = measure.read_wrdata(folder / f"recovery_{state}.txt", ["v(clk)"])
        rises = measure.full_swing_edges(wave["time"], wave["v(clk)"], vdd, rising=True)
        starts[state] = measure.oscillation_start(rises) - wave["time"][0]
    worst = max(starts, key=starts.get)
    return {"start_ns": starts[worst] * 1e9, "start_q1_ns": starts["q1"] * 1e9, "start_q0_ns": starts["q0"] * 1e9}


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
