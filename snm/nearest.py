# ======================================================================
# nearest.py                input nearest the output of a stack
# ======================================================================

import argparse
import pathlib
import re
import sys


class NetlistError(Exception):
    pass


# ------------------------------------------------------------ reading
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.split("$")[0].strip() for line in lines]


def read_subckt(source, cell):
    """Ports and MOS devices of one subcircuit, with resistor ends merged."""
    path = pathlib.Path(source) if not isinstance(source, str) or "\n" not in source else None
    if path is not None:
        if not path.is_file():
            raise NetlistError(f"no netlist {path}")
        text = path.read_text()
    else:
        text = source

    ports, devices, resistors = None, [], []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise NetlistError(f"{cell} is defined twice")
                inside = True
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword[0] in "xm":
            model = next((word for word in words[1:] if "fet" in word.lower()), None)
            if model is None:
                raise NetlistError(f"{cell}: cannot read the device line '{line}'")
            at = words.index(model)
            if at != 5:
                raise NetlistError(f"{cell}: '{line}' has not four terminals before its model")
            if re.search(r"nfet", model, re.IGNORECASE):
                kind = "n"
            elif re.search(r"pfet", model, re.IGNORECASE):
                kind = "p"
            else:
                raise NetlistError(f"{cell}: unknown device model {model}")
            drain, gate, source_net, _body = words[1:5]
            devices.append({"name": words[0], "kind": kind, "drain": drain,
                            "gate": gate, "source": source_net})
        elif keyword[0] == "r":
            if len(words) < 3:
                raise NetlistError(f"{cell}: cannot read the resistor line '{line}'")
            resistors.append((words[1], words[2]))
        elif keyword[0] == "c" or keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"{cell}: unexpected line '{line}'")

    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{cell}: the subcircuit is not closed by .ends")
    if not devices:
        raise NetlistError(f"{cell}: no transistor")

    # an extraction with resistance splits a net into pieces joined by resistors
    nets = Nets()
    for left, right in resistors:
        nets.join(left, right, keep=ports)
    for device in devices:
        for terminal in ("drain", "gate", "source"):
            device[terminal] = nets.find(device[terminal])
    return ports, devices


class Nets:
    """Nets joined into groups, each named by one of its members."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second, keep=()):
        """Join two groups; a member of keep names the group where it can."""
        a, b = self.find(first), self.find(second)
        if a != b:
            if b in keep:
                a, b = b, a
            self.parent[b] = a


# ------------------------------------------------------------ topology
# A Schmitt cell's feedback devices put each rail on both kinds of
# diffusion, so the rails are never taken for the output.
RAILS = ("VGND", "VPWR")


def output_net(ports, devices, cell):
    both = [port for port in ports if port not in RAILS
            and {d["kind"] for d in devices if port in (d["drain"], d["source"])} == {"n", "p"}]
    if len(both) != 1:
        raise NetlistError(f"{cell}: {len(both)} ports join nFET and pFET diffusions "
                           f"({' '.join(both) or 'none'}), expected one output")
    return both[0]


def nearest_input(source, cell):
    """Gate net of the series-stack device whose diffusion is on the output."""
    ports, devices = read_subckt(source, cell)
    output = output_net(ports, devices, cell)

    stacked = {}
    on_output = {}
    for device in devices:
        if output not in (device["drain"], device["source"]):
            continue
        other = device["source"] if device["drain"] == output else device["drain"]
        on_output.setdefault(device["kind"], set()).add(device["gate"])
        if other not in ports:
            stacked.setdefault(device["kind"], set()).add(device["gate"])

    # Both networks of a Schmitt cell have a stack on the output, and
    # both stacks must be driven by the same input
    if stacked:
        gates = set().union(*stacked.values())
    else:
        # no stack on either side, as in an inverter
        gates = set().union(*on_output.values())
    if len(gates) != 1:
        raise NetlistError(f"{cell}: the devices next to {output} have gates "
                           f"{' '.join(sorted(gates))}, not one input")
    gate = gates.pop()
    if gate not in ports:
        raise NetlistError(f"{cell}: the device next to {output} is driven by inner net {gate}")
    return gate


# ------------------------------------------------------------ command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="input nearest the output")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--expect", help="fail unless this pin is the nearest input")
    args = parser.parse_args(argv)
    try:
        found = nearest_input(pathlib.Path(args.netlist), args.cell)
    except NetlistError as error:
        print(f"nearest: {error}", file=sys.stderr)
        return 1
    print(found)
    if args.expect is not None and found != args.expect:
        print(f"nearest: {args.cell}: the input nearest the output is {found}, "
              f"not {args.expect}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
