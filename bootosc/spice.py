"""ngspice decks and runs for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError
from .post import setting

ROOT = Path(__file__).resolve().parent.parent
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such vector|Too (few|many) parameters|is not a valid", re.M)


def top_level():
    """The top level without its netlist includes, since signoff's cells file defines the leaves."""
    text = (ROOT / "spice" / "boot_osc.spice").read_text()
    return re.sub(r"(?im)^\.include\s+\S*build/netlist/\S+\s*$", "", text)


def bench_body(deck):
    """A whole-oscillator deck's stimuli and loads, without title, analyses, measures or control block."""
    text = (ROOT / "benches" / deck).read_text()
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", text)
    lines = text.split("\n")[1:]
    kept = []
    for line in lines:
        word = line.strip().split(" ", 1)[0].lower()
        if word in (".tran", ".meas", ".measure", ".end", ".op", ".save", ".print") or re.match(r"(?i)\.include\s+\S*boot_osc\.spice", line.strip()):
            continue
        if word == ".include":
            target = line.split()[1].strip("'\"")
            line = f'.include "{(ROOT / "benches" / target).resolve()}"'
        kept.append(line)
    return "\n".join(kept)


def block_deck(path, header_text):
    """A block bench deck with its netlist includes replaced by the corner's header and netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    deck = path.name
    text = path.read_text()
    title, _, body = text.partition("\n")
    body, count = re.subn(r"(?im)^\.include\s+\S*build/netlist/\S+\s*$", "", body)
    if count == 0:
        raise MeasureError(f"{deck} includes no leaf netlist to replace")
    if re.search(r"(?im)^\.include\b", body):
        raise MeasureError(f"{deck} includes a file that the corner's netlist does not replace")
    return "\n".join([title, header_text, f'.include "{setting("NETLIST")}"', body])


def header(temp=None, vdd=None):
    """signoff's header for this corner, with the temperature or supply moved where asked."""
    text = Path(setting("HEADER")).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise MeasureError("the header has no single .temp line to move")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise MeasureError("the header has no single .param vdd line to move")
    return text


def run(deck_text, folder, name):
    """Run one deck in folder with ngspice in batch mode; a failed run raises MeasureError."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"run {name}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    found = FATAL.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        print(text[-3000:], file=sys.stderr)
        raise MeasureError(f"ngspice failed in {name}: {reason}; see {log}")
    return text
