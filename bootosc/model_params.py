"""Parameters of the real-number model"""

import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure as waveform, post, spice
from .measure import MeasureError

CODES = 16
BITS = (1, 2, 4, 8)
MEASURED_CODES = (0, *BITS)
REFERENCE_V = 0.70
MID_RAMP_V = 0.35

# The straight line is fitted well clear of the release kick and of the crossing
FIT_LOW_V = 0.10
FIT_HIGH_V = 0.60

# Start phase A with a pulse on cmp_b, which releases node a near 0.5 ns
SET_PULSE = "pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)"

# Node b starts at 0.40 V, near the mean of the sum of both nodes over a period, and is reset from
# about 0.44 V. vref and the slow nodes of the bias tree couple to both timing nodes, so they start near
# the level that they hold in the running oscillator. Node b started at 0.73 V, to be reset near its
# peak, left them off that level, and the model then ran 0.43 to 0.55% fast at the three corners.
OTHER_NODE_START_V = 0.40
NODE_STOP_NS = 18
STEP = "10p"

FIELDS = ("temperature_c", "current_a", "threshold_v", "start_v", "loop_delay_s")


@dataclass
class Parameters:
    temperature_c: float
    current_a: float
    threshold_v: float
    start_v: float
    loop_delay_s: float
    capacitance_f: list
    # Parts of the threshold, known only where measured, never written to the file
    offset_v: float = field(default=math.nan, compare=False)
    ripple_v: float = field(default=math.nan, compare=False)

    def ramp_s(self, code):
        return self.capacitance_f[code] * (self.threshold_v - self.start_v) / self.current_a

    def half_period_s(self, code):
        return self.ramp_s(code) + self.loop_delay_s


# Parameter file

def check(parameters):
    """Raise MeasureError unless a set can drive the model."""
    values = [getattr(parameters, name) for name in FIELDS] + list(parameters.capacitance_f)
    if len(parameters.capacitance_f) != CODES:
        raise MeasureError(f"{len(parameters.capacitance_f)} capacitances, not {CODES}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a parameter is missing or not a number")
    if parameters.current_a <= 0 or parameters.threshold_v <= parameters.start_v or parameters.loop_delay_s < 0:
        raise MeasureError("the parameters give no ramp")
    if min(parameters.capacitance_f) <= 0:
        raise MeasureError("a capacitance is not positive")


def write_file(path, sets):
    """Write parameter sets, one line a temperature, in the model's format."""
    sets = sorted(sets, key=lambda one: one.temperature_c)
    if not sets:
        raise MeasureError("no parameter set to write")
    for one in sets:
        check(one)
    temperatures = [one.temperature_c for one in sets]
    if len(set(temperatures)) != len(temperatures):
        raise MeasureError("two parameter sets at one temperature")
    lines = ["# temperature_c current_a threshold_v start_v loop_delay_s " + " ".join(f"c{code}_f" for code in range(CODES))]
    for one in sets:
        numbers = [getattr(one, name) for name in FIELDS] + list(one.capacitance_f)
        lines.append(" ".join(f"{value:.9e}" for value in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def read_file(path):
    """Parameter sets from a file in the model's format."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    sets = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(FIELDS) + CODES:
            raise MeasureError(f"{path}:{number}: {len(words)} numbers, not {len(FIELDS) + CODES}")
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        one = Parameters(*numbers[:len(FIELDS)], numbers[len(FIELDS):])
        check(one)
        if sets and one.temperature_c <= sets[-1].temperature_c:
            raise MeasureError(f"{path}:{number}: temperatures do not rise")
        sets.append(one)
    if not sets:
        raise MeasureError(f"{path}: no parameter set")
    return sets


# Waveform measurements

def start_voltage(time, node, release, low=FIT_LOW_V, high=FIT_HIGH_V):
    """Node voltage at the release on the straight line fitted to the ramp between low and high."""
    top = waveform.first_crossing(time, node, high, rising=True, after=release)
    inside = (time > release) & (time < top) & (node >= low) & (node <= high)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{np.count_nonzero(inside)} samples on the ramp from {low:g} to {high:g} V, too few to fit")
    slope, offset = np.polyfit(time[inside], node[inside], 1)
    if slope <= 0:
        raise MeasureError("the ramp does not rise")
    return float(slope * release + offset)


def reference_ripple(time, node, vref, release):
    """vref minus its nominal level when the node first crosses it after the release."""
    crossing = waveform.first_crossing(time, node - vref, 0.0, rising=True, after=release)
    return float(np.interp(crossing, time, vref) - REFERENCE_V)


def capacitance(current, ramp, threshold, start):
    """C = I·t_ramp/(V_th − V_0)."""
    if not (current > 0 and ramp > 0 and threshold > start):
        raise MeasureError(f"no capacitance from I = {current:g} A, t = {ramp:g} s, V_th - V_0 = {threshold - start:g} V")
    return current * ramp / (threshold - start)


def compose(measured):
    """All codes from code 0 and the single bits, since the binary array adds by superposition."""
    missing = [code for code in MEASURED_CODES if code not in measured]
    if missing:
        raise MeasureError(f"no capacitance at code {', '.join(map(str, missing))}")
    base = measured[0]
    return [base + sum(measured[bit] - base for bit in BITS if code & bit) for code in range(CODES)]


def node_events(path, vdd):
    """Release, start voltage, ripple and other release of one node bench run."""
    wave = waveform.read_wrdata(path, ["v(xdut.node_a)", "v(xdut.rst_a)", "v(xdut.rst_b)", "v(vref)"])
    time, node = wave["time"], wave["v(xdut.node_a)"]
    release = waveform.first_crossing(time, wave["v(xdut.rst_a)"], vdd / 2, rising=False)
    return {
        "time": time,
        "node": node,
        "release": release,
        "start": start_voltage(time, node, release),
        "ripple": reference_ripple(time, node, wave["v(vref)"], release),
        "rst_b": wave["v(xdut.rst_b)"],
    }


def other_release(events, after, vdd):
    return waveform.first_crossing(events["time"], events["rst_b"], vdd / 2, rising=False, after=after)


# Decks

def stimulus_lines(*names):
    """Instance lines of the oscillator's stimulus file, so the benches share its sources."""
    text = (spice.ROOT / "benches" / "stimulus.spice").read_text()
    found = {}
    for line in text.splitlines():
        word = line.split(" ", 1)[0].lower()
        if word in names:
            found[word] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the stimulus has no {', '.join(missing)}")
    return [found[name] for name in names]


def node_top_level():
    """The top level with the latch's cmp_b input taken out to a port, so a pulse can start phase A."""
    text = spice.top_level()
    text, subckt = re.subn(r"(?m)^\.subckt boot_osc (.*)$", r".subckt boot_osc_node \1 set_b", text)
    text, ends = re.subn(r"(?m)^\.ends boot_osc\b", ".ends boot_osc_node", text)
    text, latch = re.subn(r"(?m)^(xlatch cmp_a) cmp_b ", r"\1 set_b ", text)
    if (subckt, ends, latch) != (1, 1, 1):
        raise MeasureError("the top level no longer has the boot_osc subcircuit and latch line that the node bench rewires")
    return text


def tag(temperature):
    return f"{temperature:g}C".replace("-", "m")


def current_deck(header):
    return "\n".join([
        "* charging current at mid-ramp",
        header,
        f'.include "{post.setting("NETLIST")}"',
        "Vvdd vdd 0 {vdd}",
        *stimulus_lines("iiref", "riref", "ciref"),
        "xbias iref node_a node_b vbn 0 bias_ready vdd 0 bias_tree",
        f"Vnode_a node_a 0 {MID_RAMP_V}",
        f"Vnode_b node_b 0 {MID_RAMP_V}",
        ".control",
        "op",
        "let charging_ua = i(vnode_a)*1e6",
        "print charging_ua",
        ".endc",
        ".end",
    ])


def offset_deck(header):
    """DC sweep of the comparator with the top level's reference network and latch input load."""
    return "\n".join([
        "* comparator systematic offset",
        header,
        f'.include "{post.setting("NETLIST")}"',
        "Vvdd vdd 0 {vdd}",
        *stimulus_lines("iiref", "riref", "ciref", "vvref", "rvref"),
        "xbias iref node_a node_b vbn 0 bias_ready vdd 0 bias_tree",
        f"Vnode_a node_a 0 {MID_RAMP_V}",
        f"Vnode_b node_b 0 {MID_RAMP_V}",
        "xcref vref 0 cap_cmim w=36.5u l=36.5u",
        "xarm arm vdd vdd 0 sg13g2_buf_1",
        f"Vin in_source 0 {REFERENCE_V}",
        "Rin in_source in 50",
        "xdut in vref vbn arm out vdd 0 comparator",
        "xlatch_in latch out vdd vdd 0 sg13g2_nand2_1",
        "xwire out 0 cparasitic C=5f",
        ".control",
        # The output swings within a few uV, so the trip is found coarsely first, then in 1 uV steps
        f"dc vin {REFERENCE_V - 0.1:g} {REFERENCE_V + 0.1:g} 0.5e-3",
        "let half = v(vdd)[0]/2",
        "meas dc vcoarse when v(out)=$&half rise=1",
        "let vlow = vcoarse - 1e-3",
        "let vhigh = vcoarse + 1e-3",
        "dc vin $&vlow $&vhigh 1e-6",
        "let half = v(vdd)[0]/2",
        "meas dc vtrip when v(out)=$&half rise=1",
        "let offset_uv = (vtrip - v(vref)[0])*1e6",
        "print offset_uv",
        ".endc",
        ".end",
    ])


def node_deck(header, runs):
    """One session that times node a at each (code, file) from its release to the release of node b.

    The deck is the top level with cmp_b cut from the latch, so node a sees the charging leg,
    the timing_cap, the comparator input and the wire of the oscillator. A pulse through a kit
    buffer sets phase A, which releases node a, arms comparator a and resets node b.
    """
    steps = []
    for code, file in runs:
        steps += [f"alterparam code={code}", "reset", f"tran {STEP} {NODE_STOP_NS}n 0 {STEP}",
                  f"wrdata {file} v(xdut.node_a) v(xdut.rst_a) v(xdut.rst_b) v(vref)"]
    return "\n".join([
        "* node bench",
        header,
        f'.include "{post.setting("NETLIST")}"',
        node_top_level(),
        f'.include "{spice.ROOT / "benches" / "stimulus.spice"}"',
        "Vvdd vdd 0 {vdd}",
        "Ven en_source 0 {vdd}",
        "Vpd pd_source 0 0",
        f"Vset set_source 0 {SET_PULSE}",
        "xset set_b set_source vbench 0 sg13g2_buf_1",
        "xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 set_b boot_osc_node",
        f".ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={{vdd}} v(xdut.node_b)={OTHER_NODE_START_V}",
        ".save v(xdut.node_a) v(xdut.rst_a) v(xdut.rst_b) v(vref)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *steps,
        ".endc",
        ".end",
    ])


def printed(text, name):
    """The last value that an ngspice log prints under name."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[-1]} is not a number")
    return value


# Benches

def measure_current(folder, header, name):
    return printed(spice.run(current_deck(header), folder, name), "charging_ua") * 1e-6


def measure_offset(folder, header, name):
    return printed(spice.run(offset_deck(header), folder, name), "offset_uv") * 1e-6


def measure(folder, temperature=None):
    """Parameters at the corner, at its own temperature or at the one given."""
    return measure_codes(folder, temperature, MEASURED_CODES)[0]


def measure_codes(folder, temperature, codes):
    """Parameters, and the capacitance measured at each of codes."""
    folder = Path(folder)
    vdd = post.supply()
    if temperature is None:
        temperature = float(post.setting("TEMP"))
    header = spice.header(temp=temperature)
    name = tag(temperature)

    # Charge and threshold
    current = measure_current(folder, header, f"current_{name}")
    offset = measure_offset(folder, header, f"offset_{name}")
    print(f"{name}: charging current {current * 1e6:.4f} uA, offset {offset * 1e3:.4f} mV", flush=True)

    # Time node a at each code
    codes = sorted(set(codes) | {8})
    files = {code: f"node_{name}_code{code}.txt" for code in codes}
    spice.run(node_deck(header, list(files.items())), folder, f"node_{name}")
    runs = {code: node_events(folder / file, vdd) for code, file in files.items()}

    # Take V_th, V_0 and t_loop at code 8
    # The half-period at any other code is t_ramp(code) + t_loop by construction, so one code gives them.
    eight = runs[8]
    ripple = eight["ripple"]
    threshold = REFERENCE_V + offset + ripple
    start = eight["start"]
    crossings = {code: waveform.first_crossing(run["time"], run["node"], threshold, rising=True, after=run["release"])
                 for code, run in runs.items()}
    loop_delay = other_release(eight, crossings[8], vdd) - crossings[8]
    measured = {code: capacitance(current, crossings[code] - run["release"], threshold, start)
                for code, run in runs.items()}
    capacitances = [measured[code] for code in range(CODES)] if len(measured) == CODES else compose(measured)
    print(f"{name}: threshold {threshold * 1e3:.3f} mV (ripple {ripple * 1e3:.3f} mV), start {start * 1e3:.3f} mV, "
          f"loop delay {loop_delay * 1e9:.4f} ns", flush=True)
    found = Parameters(temperature, current, threshold, start, loop_delay, capacitances, offset_v=offset, ripple_v=ripple)
    check(found)
    return found, measured


def composition_error_pct(measured):
    """Largest difference between composed and measured capacitance over every code."""
    if sorted(measured) != list(range(CODES)):
        raise MeasureError("the composition check needs every code measured")
    composed = compose(measured)
    return max(abs(composed[code] - measured[code]) / measured[code] * 100 for code in range(CODES))


def main():
    """Measure every code at the corner and compare the composed capacitances with them."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--temperature", type=float)
    arguments = parser.parse_args()
    folder = post.run_folder()
    found, measured = measure_codes(folder, arguments.temperature, range(CODES))
    write_file(folder / "model_parameters_all_codes.txt", [found])
    composed = compose(measured)
    for code in range(CODES):
        print(f"code {code}: measured {measured[code] * 1e12:.5f} pF, composed {composed[code] * 1e12:.5f} pF")
    post.report({"composition_error_pct": composition_error_pct(measured)})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"model_params: {error}")
