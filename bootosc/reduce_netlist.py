"""Parallel finger merge of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    """A netlist or number that cannot be read."""


def value(text):
    """SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def split_device(line):
    """Name, nodes, model and parameters of an X line."""
    tokens = line.split()
    for index, token in enumerate(tokens[1:], 1):
        if "=" in token:
            break
    else:
        index = len(tokens)
    if index < 3:
        raise NetlistError(f"device without nodes: {line}")
    parameters = {}
    for token in tokens[index:]:
        if "=" not in token:
            raise NetlistError(f"garbled parameter {token!r} in: {line}")
        key, text = token.split("=", 1)
        parameters[key.lower()] = text
    return tokens[0], tokens[1:index - 1], tokens[index - 1], parameters


def oriented(nodes, parameters):
    """Drain and source in name order, with their junction sizes, since the device is symmetric."""
    drain, gate, source, bulk = nodes
    if drain <= source:
        return nodes, dict(parameters)
    return [source, gate, drain, bulk], {SWAP.get(key, key): text for key, text in parameters.items()}


def reduce(text):
    """Merge identical parallel MOS fingers into one device with m, and drop dummies whose terminals are all on one net.

    The kit's model multiplies a device by m and scales its mismatch by the total area, so m copies of one
    finger are exact. Merging them into one device with ng is not: its gate capacitance is lower.
    """
    out = []
    groups = {}
    dropped = merged = 0
    for line in text.splitlines():
        if line[:1] not in ("X", "x"):
            out.append(line)
            continue
        name, nodes, model, parameters = split_device(line)
        if model in RESISTOR_MODELS and len(set(nodes)) == 1:
            dropped += 1
            continue
        if model not in MOS_MODELS:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"MOS without four nodes: {line}")
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"MOS without {key}: {line}")
        nodes, parameters = oriented(nodes, parameters)
        copies = int(value(parameters.pop("m", "1")))
        size = tuple(sorted((key, f"{value(text):.6g}") for key, text in parameters.items()))
        key = (model, tuple(nodes), size)
        if key in groups:
            groups[key][1] += copies
            merged += 1
            continue
        groups[key] = [len(out), copies]
        out.append((name, nodes, model, parameters))

    if not groups:
        raise NetlistError("no MOS device found")
    for place, copies in groups.values():
        name, nodes, model, parameters = out[place]
        words = [name, *nodes, model, *(f"{key}={text}" for key, text in parameters.items()), f"m={copies}"]
        out[place] = " ".join(words)
    print(f"merged {merged} fingers into {len(groups)} devices, dropped {dropped} shorted dummies", file=sys.stderr)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        text = args.netlist.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{args.netlist} holds no subcircuit")
        args.output.write_text(reduce(text))
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"reduce_netlist: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
