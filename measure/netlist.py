"""Opening a loop in a netlist, for return-ratio benches."""

from measure.waves import MeasureError


def open_gate(netlist, subckt, drive, load, probe):
    """Move the gates on net `drive` of the devices whose drain or source is
    `load`, inside `subckt`, to a new net fed from `drive` by a zero-volt
    source named `probe`.

    Works on schematic and extracted netlists alike, where a line's nodes are
    drain, gate, source and body and Magic may list drain and source either
    way round. Raises MeasureError when no such device is found.
    """
    sense = f"{drive}_sense"
    lines = []
    inside = False
    seen = False
    moved = 0
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = seen = True
        elif inside and head.startswith(".ends"):
            lines.append(f"{probe} {sense} {drive} 0")
            inside = False
        elif inside and head[:1] in ("x", "m") and len(words) > 5:
            drain, gate, source = words[1], words[2], words[3]
            if gate == drive and load in (drain, source):
                words[2] = sense
                line = " ".join(words)
                moved += 1
        lines.append(line)
    if not seen:
        raise MeasureError(f"the netlist has no subcircuit {subckt}")
    if moved == 0:
        raise MeasureError(f"no device in {subckt} has its gate on {drive} and a channel on {load}")
    return "\n".join(lines) + "\n"
