"""Write the routed sequencer as a SPICE subcircuit of sg13g2_stdcell cells.

The input is the structural Verilog that flow/orfs/report.tcl writes from the flow's 6_final.odb
with every instance (clock buffers, tie and fill cells) and their supply pins. Each instance keeps
its name behind an x, each net its name, both with the characters that SPICE can't take turned
into underscores, and each cell's pins go in the order of its .subckt line in the kit's SPICE.
"""

import re
import sys

PORTS = ["vdd", "vss", "clk", "en", "bottom_plate", "bias_on", "run", "ready", "mode"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
OUTPUTS = ("Q", "Q_N", "X", "Y", "L_HI", "L_LO")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|\S")


def kit_cells(path):
    """Pin order and device count of every subcircuit in the kit's SPICE."""
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                cells[current] = {"pins": fields[2:], "devices": 0}
            elif keyword == ".ends":
                current = None
            elif current and fields[0][0].isalpha():
                cells[current]["devices"] += 1
    return cells


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    return TOKEN.findall(text)


def name_of(token):
    """An identifier as Verilog means it: an escaped name loses its backslash."""
    return token[1:] if token.startswith("\\") else token


def parse(path):
    """Ports, declared nets and instances (cell, name, {pin: net or None}) of the one module."""
    with open(path) as handle:
        words = tokens(handle.read())
    statements, current = [], []
    for word in words:
        if word == ";":
            statements.append(current)
            current = []
        else:
            current.append(word)
    if current and current != ["endmodule"]:
        sys.exit(f"seq_spice: {path} ends inside a statement")

    module, ports, instances = None, [], []
    for words in statements:
        if words and words[0] == "endmodule":
            words = words[1:]
        if not words:
            continue
        head = words[0]
        if head == "module":
            if module is not None:
                sys.exit(f"seq_spice: {path} holds more than one module")
            module = name_of(words[1])
            ports = [name_of(w) for w in words[2:] if w not in "(),"]
        elif head in ("input", "output", "inout", "wire"):
            if "[" in words:
                sys.exit(f"seq_spice: bus declaration '{' '.join(words)}' is not handled")
        elif head == "assign":
            sys.exit(f"seq_spice: '{' '.join(words)}' joins two nets; the routed netlist should have none")
        else:
            instances.append(instance(words))
    if module is None:
        sys.exit(f"seq_spice: no module in {path}")
    return module, ports, instances


def instance(words):
    """CELL NAME ( .PIN(NET), ... ) as (cell, name, {pin: net})."""
    cell, name = name_of(words[0]), name_of(words[1])
    if words[2] != "(" or words[-1] != ")":
        sys.exit(f"seq_spice: can't read instance {name}")
    body = words[3:-1]
    pins = {}
    index = 0
    while index < len(body):
        if body[index] == ",":
            index += 1
            continue
        if body[index] != "." or body[index + 2] != "(":
            sys.exit(f"seq_spice: {name} connects by position; only named pins are read")
        pin = name_of(body[index + 1])
        close = body.index(")", index + 3)
        inside = body[index + 3:close]
        if not inside:
            pins[pin] = None
        elif len(inside) == 1 and "'" in inside[0]:
            sys.exit(f"seq_spice: {name} pin {pin} is tied to a constant ({inside[0]}); the flow places tie cells")
        elif len(inside) == 1:
            pins[pin] = name_of(inside[0])
        elif len(inside) == 4 and inside[1] == "[" and inside[3] == "]":
            pins[pin] = f"{name_of(inside[0])}[{inside[2]}]"
        else:
            sys.exit(f"seq_spice: {name} pin {pin} is joined to '{' '.join(inside)}'")
        pins.setdefault(pin, None)
        index = close + 1
    return cell, name, pins


def plain(name):
    """A Verilog name in the characters SPICE takes, one underscore for each run of others."""
    return re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", name)).strip("_")


def spice_name(name):
    """A net's name: count[0] is count_0, _05_ is n05."""
    clean = plain(name)
    if not clean or not clean[0].isalpha():
        clean = "n" + clean
    return clean


class Names:
    """SPICE names, one for each Verilog name, none twice (ngspice ignores case)."""

    def __init__(self, reserved=()):
        self.given = {}
        self.taken = {word.lower() for word in reserved}

    def __call__(self, name, wanted=None):
        if name not in self.given:
            label = wanted or spice_name(name)
            if label.lower() in self.taken:
                sys.exit(f"seq_spice: {name} and another name both become {label}")
            self.taken.add(label.lower())
            self.given[name] = label
        return self.given[name]


def main(verilog_path, kit_path, out_path):
    module, ports, instances = parse(verilog_path)
    cells = kit_cells(kit_path)
    if module != "bh_seq":
        sys.exit(f"seq_spice: the module is {module}, not bh_seq")
    expected = sorted(PORTS[2:] + list(SUPPLIES))
    if sorted(ports) != expected:
        sys.exit(f"seq_spice: ports {sorted(ports)}, expected {expected} (write_verilog -include_pwr_gnd)")

    nets = Names()
    for port in PORTS[2:]:
        nets(port, port)
    for supply, label in SUPPLIES.items():
        nets(supply, label)
    devices = Names()

    logic, fill, kinds = [], [], {}
    for cell, name, pins in instances:
        if cell not in cells:
            sys.exit(f"seq_spice: {cell} ({name}) is not a cell of the kit's SPICE")
        order = cells[cell]["pins"]
        # write_verilog leaves out an output that drives nothing, as on a clock tree's dummy load
        missing = [pin for pin in order if pin not in pins]
        if any(pin not in order for pin in pins) or any(pin not in OUTPUTS for pin in missing):
            sys.exit(f"seq_spice: {name} has pins {sorted(pins)}, the kit's {cell} has {order}")
        nodes = []
        for pin in order:
            net = pins.get(pin)
            if pin in SUPPLIES:
                if net != pin:
                    sys.exit(f"seq_spice: {name} pin {pin} is on {net}, not on {pin}")
            elif net in SUPPLIES:
                sys.exit(f"seq_spice: {name} pin {pin} is on the supply {net}; the flow places tie cells")
            if net is None:
                # an open output gets a node of its own; an open input is an error
                if pin in OUTPUTS:
                    nodes.append(nets(f"{name}.{pin}", f"nc_{plain(name)}_{pin.lower()}"))
                    continue
                sys.exit(f"seq_spice: {name} pin {pin} is unconnected")
            nodes.append(nets(net))
        line = f"{devices(name, 'x' + plain(name))} {' '.join(nodes)} {cell}"
        (fill if cells[cell]["devices"] == 0 else logic).append(line)
        kinds[cell] = kinds.get(cell, 0) + 1

    if not logic:
        sys.exit("seq_spice: no cell with devices")
    used = {net for line in logic for net in line.split()[1:-1]}
    for port in PORTS:
        if port not in used:
            sys.exit(f"seq_spice: port {port} reaches no cell")

    with open(out_path, "w") as handle:
        handle.write("* generated by flow/seq_netlist.sh from the routed block of hdl/bh_seq.sv, do not edit\n")
        handle.write("* the OpenROAD flow's final netlist (flow/orfs/config.mk), every instance under its own\n")
        handle.write("* name behind an x, pins in the kit's SPICE order; cells and the kit's devices in each:\n")
        for cell in sorted(kinds):
            handle.write(f"*   {cell}: {kinds[cell]}, {cells[cell]['devices']} devices each\n")
        handle.write(f".subckt bh_seq {' '.join(PORTS)}\n")
        handle.write("\n".join(logic) + "\n")
        if fill:
            handle.write("* fill cells: empty subcircuits in the kit's SPICE, kept so that the list matches the layout\n")
            handle.write("\n".join(fill) + "\n")
        handle.write(".ends bh_seq\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: seq_spice.py ROUTED_VERILOG KIT_SPICE OUT")
    main(*sys.argv[1:])
