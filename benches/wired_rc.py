import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wired  # noqa: E402

GENERATOR = "benches/wired_rc.py"
CELL = wired.CELL

# Net groups of the trace runs. A name ending in * takes every net that starts with it, and
# every split net in no group belongs to "rest".
GROUPS = {
    "supplies": ("vcc", "vss"),
    "bias": ("vb3", "vbias", "vtail", "xquad_cb", "xbias_*"),
    "if": ("ifp", "ifn", "vifcm", "xbuffer_*"),
    "lo": ("loe", "lob", "bp", "bn"),
}
REST = "rest"


class WiredRcError(wired.WiredError):
    pass


def base(node):
    """The net of a node: Magic names a split net's other pieces NET__suffix."""
    return node.split("__", 1)[0].lower()


# CELL TEXT

BEHAVIOURAL = re.compile(r"^B\S+\s+\S+\s+0\s+v\s*=", re.IGNORECASE)


class Cell:
    def __init__(self, text, sensors=False):
        """sensors admits the behavioural sources that wired.py adds (Bvce_t1 to Bvce_t4). They are
        kept as text, and a node renamed on the net is renamed in their expressions too."""
        self.lines = wired.logical_lines(text)
        self.start, self.end = wired.subckt_span(self.lines, CELL)
        self.ports = [node.lower() for node in self.lines[self.start][1].split()[2:] if "=" not in node]
        self.elements = {}
        self.sources = {}
        for index in range(self.start + 1, self.end):
            number, line = self.lines[index]
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("."):
                raise WiredRcError(f"line {number}: {stripped.split()[0]} inside {CELL}")
            if sensors and BEHAVIOURAL.match(stripped):
                self.sources[index] = stripped
                continue
            self.elements[index] = wired.parse_element(number, stripped)
        names = [element.name.lower() for element in self.elements.values()]
        if len(set(names)) != len(names):
            raise WiredRcError(f"{CELL} names an element twice")

    def nodes(self):
        found = set(self.ports)
        for element in self.elements.values():
            found.update(node.lower() for node in element.nodes)
        return found

    def nets(self):
        return {base(node) for node in self.nodes()}

    def split_nets(self):
        return {base(node) for node in self.nodes() if "__" in node}

    def devices(self):
        return [element for element in self.elements.values() if element.name[0].lower() == "x"]

    def text(self, first=None, dropped=(), added=(), label="WIRING"):
        out = [first] if first else []
        for index, (_, line) in enumerate(self.lines):
            if index == self.end and added:
                out.append(f"* {label}")
                out.extend(added)
            if index in dropped:
                continue
            element = self.elements.get(index)
            out.append(self.sources.get(index, line) if element is None else element.text())
        return "\n".join(out) + "\n"

    def rename(self, old, new):
        """Every use of node old becomes new, in the elements and in the sources' expressions."""
        for element in self.elements.values():
            element.nodes = [new if node.lower() == old else node for node in element.nodes]
        pattern = re.compile(rf"\bv\(\s*{re.escape(old)}\s*\)", re.IGNORECASE)
        for index, line in self.sources.items():
            self.sources[index] = pattern.sub(f"v({new})", line)


def magic_resistor(element):
    """A resistor that Magic put between two pieces of one net, as extracted."""
    if element.name[0].lower() != "r" or len(element.original) != 2:
        return False
    first, second = (node.lower() for node in element.original)
    return first != second and base(first) == base(second) and ("__" in first or "__" in second)


# COMMON-MODE INDUCTANCE

def common_mode_inductance(ladder):
    """Inductance in pH from the ladder's root to all its taps tied together, by nodal analysis
    of its inductors. A segment without inductance joins its two nodes."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    for segment in ladder["segments"]:
        find(segment["from"])
        find(segment["to"])
        if not segment["l_ph"]:
            join(segment["from"], segment["to"])
    taps = [tap["node"] for tap in ladder["taps"]]
    if not taps:
        raise WiredRcError(f"ladder of {ladder['net']} has no taps")
    for tap in taps[1:]:
        join(tap, taps[0])
    tied, root = find(taps[0]), find("root")
    if root == tied:
        return 0.0

    groups = sorted({find(node) for node in parent} - {tied})
    index = {group: k for k, group in enumerate(groups)}
    matrix = np.zeros((len(groups), len(groups)))
    for segment in ladder["segments"]:
        first, second = find(segment["from"]), find(segment["to"])
        if first == second:
            continue
        admittance = 1.0 / segment["l_ph"]
        for one, other in ((first, second), (second, first)):
            if one != tied:
                matrix[index[one], index[one]] += admittance
                if other != tied:
                    matrix[index[one], index[other]] -= admittance
    current = np.zeros(len(groups))
    current[index[root]] = 1.0
    try:
        return float(np.linalg.solve(matrix, current)[index[root]])
    except np.linalg.LinAlgError:
        raise WiredRcError(f"ladder of {ladder['net']}: the root is not joined to its taps")


# WIRING ON THE RC EXTRACTION

def hide_pieces(cell, whole=()):
    """Moves every device terminal from its piece to the net's main node, so that wired.py's unit
    matching reads the rc extraction as it reads the c one. Returns {device: {terminal: piece}}.

    A capacitor from a net in whole to a piece of a supply moves to the supply's main node as
    well, since wired.py spreads exactly those over the ladder."""
    hidden = {}
    for device in cell.devices():
        for terminal, node in enumerate(device.nodes):
            if "__" in node:
                hidden.setdefault(device.name, {})[terminal] = node
                device.nodes[terminal] = base(node)
    wanted = {net.lower() for net in whole}
    for element in cell.elements.values():
        if element.name[0].lower() != "c" or len(element.nodes) != 2:
            continue
        ends = [node.lower() for node in element.nodes]
        for side in (0, 1):
            if ends[side] in wanted and "__" in ends[1 - side] and base(ends[1 - side]) in wired.SUPPLIES:
                element.nodes[1 - side] = base(ends[1 - side])
    return hidden


def restore_pieces(cell, hidden):
    for device in cell.devices():
        for terminal, piece in hidden.get(device.name, {}).items():
            if device.nodes[terminal].lower() != base(piece):
                raise WiredRcError(f"terminal {terminal} of {device.name} on a split net was moved")
            device.nodes[terminal] = piece


def tapped_terminals(ladder, devices, units):
    found = set()
    for tap in ladder["taps"]:
        device = wired.select(devices, units, tap["key"])
        found.add((device.name, tap["terminal"]))
    return found


def wire_rc(text, report, corner):
    """The rc extraction with the report's ladders on the nets that Magic left without resistance,
    and on each net that Magic split into pieces only its ladder's common-mode inductance."""
    level = "high-end" if wired.wiring_level(corner) == "high" else "typical"
    cell = Cell(text)
    nets, split = cell.nets(), cell.split_nets()
    missing = [ladder["net"] for ladder in report["ladders"] if ladder["net"].lower() not in nets]
    if missing:
        raise WiredRcError(f"no net {', '.join(missing)} in {CELL}")
    whole = [ladder for ladder in report["ladders"] if ladder["net"].lower() not in split]
    pieces = [ladder for ladder in report["ladders"] if ladder["net"].lower() in split]

    # LADDERS ON WHOLE NETS
    hidden = hide_pieces(cell, [ladder["net"] for ladder in whole])
    flat = cell.text()
    wired_text = wired.wire(flat, dict(report, ladders=whole), corner)
    cell = Cell("\n".join(wired_text.splitlines()[1:]) + "\n", sensors=True)
    restore_pieces(cell, hidden)

    # COMMON-MODE INDUCTANCE ON SPLIT NETS
    flat_cell = Cell(flat)
    devices = flat_cell.devices()
    units = wired.assign_units(devices, report["columns"])
    taken = cell.nodes()
    names = {element.name.lower() for element in cell.elements.values()}
    added, notes = [], []
    for ladder in pieces:
        net = ladder["net"].lower()
        if net in wired.RESISTIVE:
            notes.append(f"{net} none (resistance alone, as wired.py takes it)")
            continue
        inductance = common_mode_inductance(ladder)
        if inductance <= 0:
            notes.append(f"{net} none (its root is tied to a tap)")
            continue
        fresh = f"{net}_rc"
        if fresh in taken or f"lw_{net}_cm" in names:
            raise WiredRcError(f"node {fresh} or element Lw_{net}_cm is already in {CELL}")
        taken.add(fresh)
        if net in cell.ports:
            cell.rename(net, fresh)
            added.append(f"Lw_{net}_cm {net} {fresh} {inductance:.6g}p")
            notes.append(f"{net} {inductance:.4g} pH at its port")
            continue

        # A net that is no port is fed at its root by the devices that its ladder does not tap.
        # They share one node behind the inductor, joined to the piece of the first of them.
        tapped = tapped_terminals(ladder, devices, units)
        feeds = [(element, terminal) for element in cell.devices() for terminal, node in enumerate(element.nodes)
                 if base(node) == net and (element.name, terminal) not in tapped]
        if not feeds:
            notes.append(f"{net} none (its ladder taps every device on it)")
            continue
        joined = feeds[0][0].nodes[feeds[0][1]]
        for element, terminal in feeds:
            element.nodes[terminal] = fresh
        added.append(f"Lw_{net}_cm {fresh} {joined} {inductance:.6g}p")
        notes.append(f"{net} {inductance:.4g} pH at {', '.join(element.name for element, _ in feeds)}")

    if report["ladders"]:
        first = (f"* Written by {GENERATOR}: {CELL} extracted with Magic's resistance; the wiring report's "
                 f"ladders on {', '.join(sorted(ladder['net'] for ladder in whole)) or 'no net'}, which Magic left "
                 f"without resistance, {level} via resistance ({corner}); on the nets that Magic split into "
                 f"pieces only each ladder's common-mode inductance: {'; '.join(notes) or 'none'}")
    else:
        first = (f"* Written by {GENERATOR}: {CELL} extracted with Magic's resistance, without the report's "
                 "wiring, with wired.py's peak V_CE sensors")
    return cell.text(first, added=added, label="COMMON-MODE INDUCTANCE")


def bare_rc(text, report, corner):
    """The rc extraction as it is, with the peak V_CE sensors that wired.py adds to every netlist
    it writes, since the decks read the units' V_CE from them."""
    return wire_rc(text, dict(report, ladders=[]), corner)


# SHORTED GROUPS

def group_nets(group, split):
    """The split nets of a group, sorted."""
    if group == REST:
        named = set().union(*(group_nets(name, split) for name in GROUPS))
        return sorted(set(split) - named)
    if group not in GROUPS:
        raise WiredRcError(f"no net group {group}; known: {', '.join(list(GROUPS) + [REST])}")
    found = set()
    for pattern in GROUPS[group]:
        if pattern.endswith("*"):
            found.update(net for net in split if net.startswith(pattern[:-1]))
        elif pattern in split:
            found.add(pattern)
    return sorted(found)


def short_nets(text, nets):
    """The rc extraction with Magic's resistors on the given nets shorted: every piece joins its
    main node, and the resistors and capacitors that then sit on one node go."""
    cell = Cell(text)
    split = cell.split_nets()
    wanted = {net.lower() for net in nets}
    lost = sorted(wanted - split)
    if lost:
        raise WiredRcError(f"{', '.join(lost)}: no net of {CELL} with Magic's resistance")
    dropped = set()
    for index, element in cell.elements.items():
        element.nodes = [base(node) if base(node) in wanted else node for node in element.nodes]
        if element.name[0].lower() in "rc" and element.nodes[0].lower() == element.nodes[1].lower():
            if element.name[0].lower() == "r" and not magic_resistor(element):
                raise WiredRcError(f"{element.name} is no resistor of Magic's, yet shorting joins its ends")
            dropped.add(index)
    resistors = sum(1 for index in dropped if cell.elements[index].name[0].lower() == "r")
    first = (f"* Written by {GENERATOR}: {CELL} extracted with Magic's resistance, with its {resistors} "
             f"resistors on {', '.join(sorted(wanted))} shorted")
    return cell.text(first, dropped=dropped)


def shorted_rc(text, group, report, corner):
    """The rc extraction with a group's resistors shorted and wired.py's peak V_CE sensors."""
    nets = group_nets(group, Cell(text).split_nets())
    if not nets:
        raise WiredRcError(f"group {group} holds no net with Magic's resistance")
    shorted = short_nets(text, nets)
    lines = bare_rc(shorted, report, corner).splitlines()
    return "\n".join([shorted.splitlines()[0] + ", with wired.py's peak V_CE sensors"] + lines[1:]) + "\n"


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a plain deck on the rc extraction of the core")
    parser.add_argument("deck", help="the bench's plain ngspice deck")
    parser.add_argument("--post", help="the bench's measurement step, run after ngspice from the project root")
    parser.add_argument("--report", default=wired.REPORT, help="the layout script's wiring report")
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--bare", action="store_true", help="insert no wiring, for the records that compare")
    parser.add_argument("--short", metavar="GROUP", help="short Magic's resistors on a group of nets and "
                        "insert no wiring: " + ", ".join(list(GROUPS) + [REST]))
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        wired.signoff_environment()
        folder = os.environ["SIGNOFF_DIR"]
        text = wired.read_text(os.environ["SIGNOFF_NETLIST"], "extracted netlist")
        report, corner = wired.load_report(args.report), os.environ["SIGNOFF_CORNER"]
        if args.short:
            text = shorted_rc(text, args.short, report, corner)
            path = os.path.join(folder, f"{CELL}_rc_short.spice")
        elif args.bare:
            text = bare_rc(text, report, corner)
            path = os.path.join(folder, f"{CELL}_rc_bare.spice")
        else:
            text = wire_rc(text, report, corner)
            path = os.path.join(folder, f"{CELL}_rc_wired.spice")
        with open(path, "w") as handle:
            handle.write(text)
        wired.simulate(root, folder, args.deck, path, args.minutes, args.post)
    except (wired.WiredError, OSError) as error:
        print(f"wired_rc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
