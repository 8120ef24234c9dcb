import struct


def write_raw(path, names, rows):
    """An ngspice binary raw file with one transient plot."""
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path
