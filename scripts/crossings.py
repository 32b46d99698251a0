"""Crossings of transistor and passive corners"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "scripts/crossings.toml"
TABLE = Path("doc/crossings.rst")

# Crossing, what it stands for, whether the trim search runs there
CROSSINGS = [
    ("ff_bcs_1p08V_105C", "ff, bcs passives, 1.08 V, 105 C", False),
    ("ss_bcs_1p20V_27C", "ss, bcs passives, 1.2 V, 27 C", True),
    ("ss_bcs_1p20V_m40C", "ss, bcs passives, 1.2 V, -40 C", False),
    ("ss_bcs_1p20V_105C", "ss, bcs passives, 1.2 V, 105 C", False),
    ("ff_wcs_1p20V_27C", "ff, wcs passives, 1.2 V, 27 C", True),
    ("ff_wcs_1p20V_m40C", "ff, wcs passives, 1.2 V, -40 C", False),
    ("ff_wcs_1p20V_105C", "ff, wcs passives, 1.2 V, 105 C", False),
    ("sf_1p20V_27C", "sf, typical passives, 1.2 V, 27 C", True),
    ("fs_1p20V_27C", "fs, typical passives, 1.2 V, 27 C", True),
]

# The trim rows always run at 1.2 V, 27 C, so the search runs once for each process and passive pair
BENCHES = ["osc", "comparator", "bias_tree", "timing_cap", "phase_latch"]
# The block benches have no row of their own here; the table prints one figure of each
BLOCK_BENCHES = {"bias_tree": "ichg_a_ua", "timing_cap": "v0_mv", "phase_latch": "latch_delay_ns"}
CODES = 16

# Rows that the specification holds at the typical corner alone; the table prints them and holds nothing to them
TYPICAL_ONLY = {"function_typical", "supply_current"}

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
# signoff sim ends a long figure line with "and N more"
FIGURE_LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: ((?:\w+=\S+)(?:, \w+=\S+)*)(?: and \d+ more)?$")


class CrossingError(Exception):
    pass


def rows(log):
    """Row name to (status, text) from the lines that signoff sim prints."""
    found = {}
    for line in log.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            found[match[1]] = (match[2], match[3])
    return found


def number(text):
    """A printed figure: one value, or the lowest and highest of a sweep as 'a..b'."""
    if ".." in text:
        low, high = text.split("..")
        return float(low), float(high)
    return float(text)


def figures(log, bench):
    """Figures that one bench printed, from the last run of it in the log."""
    found = None
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] == bench:
            found = {}
            for pair in match[3].split(", "):
                name, value = pair.split("=", 1)
                found[name] = number(value)
    if found is None:
        raise CrossingError(f"no figures from the {bench} bench")
    return found


def spare_codes(best_code):
    """Codes left below and above the best code."""
    code = int(best_code)
    if code != best_code or not 0 <= code < CODES:
        raise CrossingError(f"best code {best_code} is no trim code")
    return code, CODES - 1 - code


def run(corner, with_trim, jobs, out):
    """Run the benches at one crossing and keep what signoff sim printed."""
    folder = out / corner
    benches = BENCHES + (["trim"] if with_trim else [])
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", str(jobs), "--out", str(folder)]
    print(f"crossing {corner}: {' '.join(benches)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (out / f"{corner}.log").write_text(log)
    (out / f"{corner}.exit").write_text(f"{result.returncode}\n")
    print(f"crossing {corner}: exit {result.returncode}", flush=True)
    return result.returncode, log


def saved(corner, out):
    """Exit code and log of an earlier run at one crossing, as run() kept them."""
    try:
        return int((out / f"{corner}.exit").read_text().strip()), (out / f"{corner}.log").read_text()
    except (OSError, ValueError) as error:
        raise CrossingError(f"no saved run of {corner} in {out}: {error}") from error


def summary(corner, label, with_trim, code, log, folder):
    """Table lines of one crossing: every row signoff judged, the trim codes and the block benches."""
    lines = []
    judged = rows(log)
    held = {name: status for name, (status, _) in judged.items() if name not in TYPICAL_ONLY}
    if code != 0:
        # signoff sim exits 1 when any row misses; a miss of a typical-only row alone is no failure here
        if held and all(status.startswith("met") for status in held.values()):
            lines.append((label, "signoff sim", "exit from typical-only rows", f"exit {code}", folder))
        else:
            lines.append((label, "signoff sim", f"exit {code}", "", folder))
    if not judged:
        lines.append((label, "rows", "none judged", "", folder))
    for name, (status, text) in sorted(judged.items()):
        # signoff sim says "on the schematic" of any run with a schematic cell; the table's note names the netlists
        status = status.removesuffix(" on the schematic")
        if name in TYPICAL_ONLY:
            status = f"typical-only row, not held here ({status})"
        lines.append((label, name, status, text.split(";")[0], folder))
    if with_trim:
        try:
            trim = figures(log, "trim")
            low, high = spare_codes(trim["best_code"])
            lines.append((label, "trim codes", f"best {low}", f"{low} spare below, {high} above", folder))
        except (CrossingError, KeyError) as error:
            lines.append((label, "trim codes", "failed", str(error), folder))
    for bench, name in BLOCK_BENCHES.items():
        try:
            value = figures(log, bench)[name]
            lines.append((label, bench, "ran", f"{name}={value:.5g}", folder))
        except KeyError:
            lines.append((label, bench, "failed", f"no {name} from the {bench} bench", folder))
        except CrossingError as error:
            lines.append((label, bench, "failed", str(error), folder))
    return lines


def is_failure(result):
    """Whether a table line's result is a miss or a run that failed; typical-only rows are not held at crossings."""
    if result.startswith("typical-only row") or result == "exit from typical-only rows":
        return False
    return result.startswith(("exit", "failed", "none")) or "miss" in result


def table(lines, source):
    """RST list-table of every crossing's lines."""
    text = [
        ".. Generated by scripts/crossings.py (make crossings). Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Check",
        "     - Result",
        "     - Figure",
        "     - Run folder",
    ]
    for crossing, check, result, figure, folder in lines:
        text += [f"   * - {crossing}", f"     - {check}", f"     - {result}", f"     - {figure or '-'}", f"     - {folder}"]
    text += ["", f"Netlists: {source}. Typical-only rows are printed but not held at a crossing.", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/runs/crossings", type=Path)
    parser.add_argument("--parallel", default=4, type=int, help="crossings run at once")
    parser.add_argument("--jobs", default=2, type=int, help="cores for each signoff sim")
    parser.add_argument("--table", default=TABLE, type=Path)
    parser.add_argument("--source", default="the comparator extracted, every other block on its schematic")
    parser.add_argument("--from-logs", action="store_true", help="write the table from the logs of an earlier run")
    args = parser.parse_args()

    if args.from_logs:
        results = [saved(corner, args.out) for corner, _, _ in CROSSINGS]
    else:
        with ThreadPoolExecutor(args.parallel) as pool:
            results = list(pool.map(lambda item: run(item[0], item[2], args.jobs, args.out), CROSSINGS))

    lines = []
    for (corner, label, with_trim), (code, log) in zip(CROSSINGS, results):
        lines += summary(corner, label, with_trim, code, log, args.out / corner)
    args.table.write_text(table(lines, args.source))
    print(f"wrote {args.table}")

    failed = [line for line in lines if is_failure(line[2])]
    for line in failed:
        print(f"not met: {line[0]} {line[1]} {line[2]} {line[3]}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
