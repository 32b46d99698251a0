"""Period jitter estimate from the jitter deck's noise runs"""

import re

from . import jitter, measure, post

# Nominal ramp at 50 MHz: 0.70 V in 9.0 ns, 10 ns half-period less the loop delay
RAMP_S = 9.0e-9
THRESHOLD_V = 0.70


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise measure.MeasureError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{name} is not a number: {found[-1]}") from None


def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no run log")
    text = log.read_text(errors="replace")
    comparator_v = printed(text, "cmp_noise_mv") * 1e-3
    current = printed(text, "ichg_ua") * 1e-6

    # Integrate the current noise over one ramp
    spectrum = measure.read_wrdata(folder / "current_noise.txt", ["frequency", "current_density"])
    capacitance = current * RAMP_S / THRESHOLD_V
    ramp_v = jitter.ramp_voltage_rms(spectrum["frequency"], spectrum["current_density"], RAMP_S, capacitance)
    slope = THRESHOLD_V / RAMP_S
    return {
        "period_ps": jitter.period_jitter_s(comparator_v, ramp_v, slope) * 1e12,
        "comparator_part_ps": jitter.period_jitter_s(comparator_v, 0.0, slope) * 1e12,
        "ramp_part_ps": jitter.period_jitter_s(0.0, ramp_v, slope) * 1e12,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder()))
