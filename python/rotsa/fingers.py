# ============================================================================
# fingers.py  Extracted netlist with parallel fingers merged
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# Magic's extraction splits every wide device into its fingers and keeps the
# shorted dummies. Each finger is a BSIM4 instance with five internal nodes,
# which roughly doubles a loop transient. Parallel fingers become one
# instance with m and mult (the kit's mismatch scales as 1/sqrt(l w mult), so
# the statistics stay), and dummies with drain and source on one net are
# dropped, as LVS does. Capacitors, resistors and every other line are kept.

MOS      = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
AVERAGED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    """A SPICE number as Magic writes it (plain or exponent, no unit suffix)."""
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"unreadable number {text!r}") from None


def mosfet(line):
    """(name, d, g, s, b, model, {param: text}) of a kit MOSFET card, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1].upper() == "X" or not MOS.match(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator or not value:
            raise NetlistError(f"garbled parameter {field!r} in: {line.strip()}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOSFET without {key}: {line.strip()}")
    return fields[0], *fields[1:5], fields[5], params


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------


def count(params):
    """Parallel copies that one card stands for."""
    value = number(params.get("m", "1"))
    if value != int(value) or value < 1:
        raise NetlistError(f"multiplier {value} is not a whole count")
    return int(value)


def merge(text):
    """Merged netlist text and (devices in, devices out, dummies dropped)."""
    lines = logical_lines(text)
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines):
        raise NetlistError("no .subckt in the netlist")

    groups, order, dropped, devices = {}, [], 0, 0
    out = []
    for line in lines:
        device = mosfet(line)
        if device is None:
            out.append(line)
            continue
        devices += 1
        name, drain, gate, source, bulk, model, params = device
        if drain == source:
            dropped += 1
            continue
        swapped = drain > source
        key = (model.lower(), gate, bulk, min(drain, source), max(drain, source),
               number(params["w"]), number(params["l"]), params.get("nf", "1"))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "params": params, "first_swapped": swapped, "copies": 0,
                           "sums": dict.fromkeys(AVERAGED, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        copies = count(params)
        # a finger drawn the other way round brings its drain figures to the source
        flip = swapped != group["first_swapped"]
        for figure in AVERAGED:
            mirrored = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[figure] if flip else figure
            group["sums"][figure] += copies * number(params.get(mirrored, "0"))
        group["copies"] += copies

    text_out = []
    for entry in out:
        if isinstance(entry, str):
            text_out.append(entry)
            continue
        group = groups[entry]
        params = dict(group["params"])
        copies = group["copies"]
        for figure in AVERAGED:
            if figure in params or group["sums"][figure]:
                params[figure] = f"{group['sums'][figure] / copies:.6g}"
        params.pop("m", None)
        params.pop("mult", None)
        fields = [group["name"], *group["nodes"], group["model"]]
        fields += [f"{key}={value}" for key, value in params.items()]
        if copies > 1:
            fields += [f"mult={copies}", f"m={copies}"]
        text_out.append(" ".join(fields))
    return "\n".join(text_out) + "\n", (devices, len(order), dropped)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.fingers")
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("-o", "--out", required=True, help="merged netlist")
    arguments = parser.parse_args(argv)
    source = Path(arguments.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        text, (devices, merged, dropped) = merge(source.read_text())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"error: {source}: no kit MOSFET in the netlist", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* Written by python -m rotsa.fingers from {source.name}: parallel fingers\n"
              f"* merged, shorted dummies dropped, every other card kept. Do not edit.\n")
    out.write_text(header + text)
    print(f"fingers: {devices} MOSFETs in, {merged} out, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
