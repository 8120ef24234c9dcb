"""Device voltage stress: every MOS terminal pair over a transient, with each excursion above the limit."""

import argparse
import re
from pathlib import Path

import numpy as np

from .data import MeasureError, main, report

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
GROUND = {"0", "gnd", "vss!", "gnd!"}
MACRO_BLOCKS = {"core": "xdut.xanalog.xcore", "follower": "xdut.xanalog.xfollower_p,xdut.xanalog.xfollower_n",
                "bias": "xdut.xanalog.xbias", "clkgen": "xdut.xanalog.xclk", "seq": "xdut.xseq"}


def read_raw(path):
    """(names, data) of an ngspice binary raw file with real values; data has one row for each variable."""
    file = Path(path)
    if not file.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = file.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:mark].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header without variable or point count") from None
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[1])
    if len(names) != variables:
        raise MeasureError(f"{path}: {len(names)} names for {variables} variables")
    body = np.frombuffer(blob, dtype="<f8", offset=mark + 8)
    if body.size < variables * points:
        raise MeasureError(f"{path}: {body.size} values, {variables * points} expected")
    data = body[:variables * points].reshape(points, variables).T
    return [name.lower() for name in names], data


def _lines(path, seen=()):
    """A deck's lines, continuations joined, comments dropped, project includes read in (kit models are not)."""
    file = Path(path)
    if not file.is_file():
        raise MeasureError(f"{path}: no such file")
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", file.read_text(errors="replace"))
    joined = re.sub(r"\n\+", " ", text)
    for number, line in enumerate(joined.splitlines()):
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line.startswith("*") or number == 0 and not seen:
            continue
        include = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include:
            other = (file.parent / include[1]).resolve()
            if "libs.tech" not in str(other) and "libs.ref" not in str(other) and other not in seen:
                yield from _lines(other, (*seen, file.resolve()))
            continue
        yield line


def _nodes(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words if "=" not in word and word.lower() != "params:"]
    return plain[0].lower(), [word.lower() for word in plain[1:-1]], plain[-1].lower()


def devices(deck):
    """[(device path, kind, {d g s b: node})] of every MOS under the deck's top level."""
    subcircuits, top, inside = {}, [], None
    for line in _lines(deck):
        first = line.split()[0].lower()
        if first == ".subckt":
            words = [word for word in line.split() if "=" not in word]
            inside = words[1].lower()
            subcircuits[inside] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            inside = None
        elif first[0] in "xm":
            (subcircuits[inside][1] if inside else top).append(_nodes(line))
    found = []

    def expand(elements, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest more than 20 deep")
        for name, nodes, model in elements:
            here = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            if MOS.match(model):
                if len(here) != 4:
                    raise MeasureError(f"{prefix}{name}: a MOS needs four nodes")
                found.append((prefix + name, MOS.match(model)[2], dict(zip("dgsb", here))))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(here):
                    raise MeasureError(f"{prefix}{name}: {len(here)} nodes for {model}'s {len(ports)} ports")
                expand(inner, f"{prefix}{name}.", dict(zip(ports, here)), depth + 1)

    expand(top, "", {}, 0)
    if not found:
        raise MeasureError(f"{deck}: no MOS device found")
    return found


def save_lines(deck, width=100):
    """.save cards for every node that a MOS terminal of the deck touches."""
    nodes = sorted({node for _, _, pins in devices(deck) for node in pins.values() if node not in GROUND})
    lines, line = [], ".save"
    for node in nodes:
        word = f" v({node})"
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += word
    return lines + [line]


def excursions(time, volts, limit):
    """[(start, duration, peak)] of each stretch where |volts| exceeds limit."""
    over = np.abs(volts) > limit
    if not over.any():
        return []
    edges = np.flatnonzero(np.diff(over.astype(int)))
    starts = ([0] if over[0] else []) + [k + 1 for k in edges if not over[k]]
    stops = [k + 1 for k in edges if over[k]] + ([len(over)] if over[-1] else [])
    found = []
    for first, end in zip(starts, stops):
        begin = time[first] if first == 0 else np.interp(limit, np.abs(volts[[first - 1, first]]), time[[first - 1, first]])
        finish = time[end - 1] if end == len(over) else np.interp(-limit, -np.abs(volts[[end - 1, end]]), time[[end - 1, end]])
        found.append((begin, max(finish - begin, 0.0), float(np.max(np.abs(volts[first:end])))))
    return found


def device_peaks(raw, deck, limit, off_volts, after=0.0):
    """[(device, pair, peak, excursions)] for every MOS terminal pair of the deck."""
    names, data = read_raw(raw)
    if names[0] != "time":
        raise MeasureError(f"{raw}: the first variable is {names[0]}, not time")
    keep = data[0] >= after
    time, index = data[0][keep], {name: k for k, name in enumerate(names)}
    if time.size < 2:
        raise MeasureError(f"{raw}: fewer than two time points after {after} s")

    def voltage(node):
        if node in GROUND:
            return np.zeros_like(time)
        key = f"v({node})"
        if key not in index:
            raise MeasureError(f"{raw}: node {node} was not saved")
        return data[index[key]][keep]

    found = []
    for name, kind, pins in devices(deck):
        v = {pin: voltage(node) for pin, node in pins.items()}
        sign = 1 if kind == "nmos" else -1
        channel_off = np.maximum(sign * (v["g"] - v["s"]), sign * (v["g"] - v["d"])) < off_volts
        pairs = {"gs": v["g"] - v["s"], "gd": v["g"] - v["d"], "ds": v["d"] - v["s"],
                 "gb": np.where(channel_off, v["g"] - v["b"], 0.0)}
        for pair, difference in pairs.items():
            if not np.all(np.isfinite(difference)):
                raise MeasureError(f"{raw}: {name} v{pair} is not finite")
            found.append((name, pair, float(np.max(np.abs(difference))), excursions(time, difference, limit)))
    return found


def scan(raw, deck, limit, off_volts, after=0.0):
    worst, listed = (0.0, "", ""), []
    for name, pair, peak, stretches in device_peaks(raw, deck, limit, off_volts, after):
        if peak > worst[0]:
            worst = (peak, name, pair)
        listed += [(name, pair, *one) for one in stretches]
    return worst, listed


def block_worst(peaks, blocks):
    """{block: (peak, device, pair)} over the devices under each block's instance paths, separated by commas."""
    found = {}
    for block, path in blocks.items():
        prefixes = tuple(one.lower() + "." for one in path.split(","))
        inside = [(peak, name, pair) for name, pair, peak, _ in peaks if name.startswith(prefixes)]
        if not inside:
            raise MeasureError(f"no device under {path} for block {block}")
        found[block] = max(inside)
    return found


def block_option(text):
    name, _, path = text.partition("=")
    if not name or not path or not re.fullmatch(r"\w+", name):
        raise argparse.ArgumentTypeError(f"{text}: expected NAME=PATH")
    return name, path


def run():
    parser = argparse.ArgumentParser(prog="measure.stress")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--limit", type=float, default=1.32)
    parser.add_argument("--off", type=float, default=0.3, help="gate drive below which a channel counts as off (V)")
    parser.add_argument("--after", type=float, default=0.0, help="ignore the power-up before this time (s)")
    parser.add_argument("--name", default="vmax_v")
    parser.add_argument("--block", type=block_option, action="append",
                        help="NAME=PATH[,PATH], a block whose worst is printed as vmax_NAME_v (default: the macro's blocks)")
    parser.add_argument("--save-for", metavar="DECK", help="print the .save cards that a run of DECK needs, and stop")
    args = parser.parse_args()
    if args.save_for:
        print("\n".join(save_lines(args.save_for)))
        return
    if not args.raw or not args.deck:
        parser.error("a raw file and a deck are needed")
    blocks = dict(args.block or MACRO_BLOCKS)

    peaks = device_peaks(args.raw, args.deck, args.limit, args.off, args.after)
    listed = [(name, pair, *one) for name, pair, _, stretches in peaks for one in stretches]

    # one line per device and pin pair, its worst excursion first, because a fast corner has 10^5 of them
    grouped = {}
    for device, which, start, duration, top in listed:
        grouped.setdefault((device, which), []).append((top, duration, start))
    for (device, which), stretches in sorted(grouped.items(), key=lambda item: -max(item[1])[0]):
        top, duration, start = max(stretches)
        more = f" and {len(stretches) - 1} more" if len(stretches) > 1 else ""
        print(f"excursion {device} v{which} peak {top:.4f} V for {duration * 1e12:.0f} ps from {start * 1e9:.3f} ns{more}")

    peak, name, pair = max((peak, name, pair) for name, pair, peak, _ in peaks)
    print(f"worst device {name} v{pair}")
    worst = block_worst(peaks, blocks)
    for block, (top, device, which) in worst.items():
        print(f"worst {block} device {device} v{which}")
    report("excursions", len(listed))
    for block, (top, device, which) in worst.items():
        report(f"vmax_{block}_v", top)
    report(args.name, peak)


if __name__ == "__main__":
    main(run)
