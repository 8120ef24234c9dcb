"""Parallel fingers of an extracted netlist merged into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ReduceError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """(name, nets, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not MOS.match(nodes[4]):
        return None
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:4], nodes[4], params


def schematic_names(lines):
    """{(model, gate, bulk, length, (drain, source) sorted): name} of the schematic's devices that are
    alone with their key, so that a merged device can carry the name the schematic gives it."""
    names, seen = {}, set()
    for line in lines:
        found = device(line)
        if found is None:
            continue
        name, (drain, gate, source, bulk), model, params = found
        key = (model, gate, bulk, number(params.get("l", "0")), tuple(sorted((drain, source))))
        if key in seen:
            names.pop(key, None)
        else:
            names[key] = name
        seen.add(key)
    return names


def reduce(lines, names=None):
    """The lines with each group of parallel fingers written as one device; devices whose four
    terminals are one net are left out, as LVS leaves out shorted dummies."""
    kept, groups, order = [], {}, []
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        if len({drain, gate, source, bulk}) == 1:
            continue
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise ReduceError(f"{name}: expected one finger, m=1, as Magic extracts")
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in params:
                raise ReduceError(f"{name}: no {key}")
        key = (model, gate, bulk, params["l"], tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "rest": params}
            order.append(key)
        group = groups[key]

        # a finger drawn the other way round brings its source side to the group's drain
        flip = drain != group["drain"]
        group["w"] += number(params["w"])
        group["ng"] += 1
        group["ad"] += number(params["as" if flip else "ad"])
        group["as"] += number(params["ad" if flip else "as"])
        group["pd"] += number(params["ps" if flip else "pd"])
        group["ps"] += number(params["pd" if flip else "ps"])

    devices = []
    for key in order:
        group = groups[key]
        model, gate, bulk, length = key[:4]
        group["name"] = (names or {}).get((model, gate, bulk, number(length), key[4]), group["name"])
        extra = " ".join(f"{k}={v}" for k, v in group["rest"].items()
                         if k not in ("w", "l", "ng", "as", "ad", "ps", "pd", "m"))
        devices.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                       f"w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']} "
                       f"as={group['as']:.6g} ad={group['ad']:.6g} ps={group['ps']:.6g} pd={group['pd']:.6g}"
                       + (f" {extra}" if extra else ""))
    if not any(line.lower().startswith(".ends") for line in kept):
        raise ReduceError("no .ends line")
    end = next(k for k, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + devices + kept[end:], len(order)


def run():
    parser = argparse.ArgumentParser(prog="layout.reduce")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--schematic", help="netlist whose device names the merged devices take where they match")
    args = parser.parse_args()
    path = Path(args.extracted)
    if not path.is_file():
        raise ReduceError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not any(device(line) for line in lines):
        raise ReduceError(f"{path}: no MOS device")
    names = None
    if args.schematic:
        schematic = Path(args.schematic)
        if not schematic.is_file():
            raise ReduceError(f"{schematic}: no such file")
        names = schematic_names(schematic.read_text().splitlines())
    reduced, count = reduce(lines, names)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(reduced) + "\n")
    print(f"{path.name}: {sum(1 for line in lines if device(line))} MOS fingers into {count} devices")


if __name__ == "__main__":
    try:
        run()
    except ReduceError as error:
        sys.exit(f"layout.reduce: {error}")
