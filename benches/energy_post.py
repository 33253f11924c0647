"""Energy per toggling read of each block group and of each switching net, from the energy bench's tables."""

import os
import re
import sys
from bisect import bisect_right
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
import blanktrack  # noqa: E402
import macro_post  # noqa: E402
import sequence  # noqa: E402
from macro_post import BenchError  # noqa: E402

TABLE = "energy.dat"
DECK = "run.sp"
RUN_SCRIPT = "energy_run.ngs"
DEVICE_TABLE = "energy_devices.dat"
MACRO = "blanktrack_energy"
TOLERANCE = 0.01

# The nets miss current that reaches a supply other than through a channel (junctions, gate leakage) and
# coupling charge that a window splits, so each block's nets must match its ammeters within 2%, or within
# 0.01 pJ for a block that draws little.
NET_TOLERANCE = 0.02
NET_FLOOR_PJ = 0.01

# a net drawing less than this a read is not a switching net
SWITCHING_FC = 1.0

KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
SAVE_LINE = 40

# budget lines at tt, pJ a read: the first line with a (block, net) pattern that matches takes a net,
# named as seen from the macro's top level
BUDGET = [
    ("bitlines", "16 bitlines", 0.35, [("columns", r"blb?\d+")]),
    ("sense_amplifiers", "sense amplifiers, outputs included", 0.45,
     [("sense_amps", r"xsense\d+\..+"), ("sense_amps", r"saob?\d+")]),
    ("se", "SE net", 0.30, [("se_driver", r"se")]),
    ("output_latches", "output latches and Q", 0.40, [("out_latches", r"xout\d+\..+"), ("out_latches", r"q\d+")]),
    ("word_line_off", "word-line-off: the groups' gates, headers and pull-down nets", 0.10,
     [("decoder", r"xdecoder\.(wlvdd\d+|pull\d+|xgroup\d+\..+)")]),
    ("word_lines", "word lines and replica word line", 0.25, [("decoder", r"wl\d+"), ("decoder", r"rwl")]),
    ("decoder", "decoder and predecode lines", 0.25, [("decoder", r"xdecoder\..+")]),
    ("replica", "replica bitline and load units", 0.20, [("replica", r"rbl"), ("replica", r"xreplica\..+")]),
    ("detector", "detector output, latch node, setn and DET", 0.25, [("se_driver", r"det"), ("se_driver", r"xse\..+")]),
    ("control", "control (PREB, LEN, CKB, WLEN, WE, delay line, cycle latch)", 0.50,
     [("control", r"preb|len|ckb|wlen|we"), ("control", r"xcontrol\..+")]),
    ("input_latches", "input latches", 0.20,
     [("io", r"a\d[lb]|wenl|tms\db?|dl\d+"), ("io", r"xio\..+")]),
]
CROWBAR_BUDGET_PJ = 0.05
BUDGET_TOTAL_PJ = 3.30


# netlist

def cards(path, folder, seen=()):
    """Lines of a SPICE file in lower case with continuations joined, less comments and control blocks.

    An .include is read in only where it names a file in the run's folder, so the kit's model files are not.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    joined = []
    for line in text.split("\n"):
        line = re.sub(r"(\s\$\s|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word.startswith(".inc"):
            name = line.split(None, 1)[1].strip("'\" ")
            target = (Path(folder) / name).resolve()
            if target.parent == Path(folder).resolve() and target not in seen:
                found += cards(target, folder, (*seen, target))
        else:
            found.append(line.lower())
    return found


def subcircuits(lines):
    """{name: (ports, element lines)} and the top level's element lines."""
    definitions, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = definitions[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (current[1] if current else top).append(words)
    return definitions, top


def instance(words):
    """Nodes and cell of an x line."""
    plain = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    if len(plain) < 2:
        raise BenchError(f"cannot read the instance {' '.join(words)}")
    return plain[:-1], plain[-1]


@dataclass
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    cell: str

    def vector(self, quantity):
        return f"@m.{self.path}.m{self.cell}[{quantity}]"

    def other(self, node):
        return self.source if node == self.drain else self.drain


@dataclass
class Macro:
    name: str
    devices: list = field(default_factory=list)
    ports: set = field(default_factory=set)
    meters: dict = field(default_factory=dict)


def flatten(lines):
    """The supply-metered macro that the deck instantiates, as kit devices, port nets and ammeters."""
    definitions, top = subcircuits(lines)
    calls = [words for words in top if words[0].startswith("x") and instance(words)[1] == MACRO]
    if len(calls) != 1:
        raise BenchError(f"the deck instantiates {MACRO} {len(calls)} times, not once")
    if MACRO not in definitions:
        raise BenchError(f"the netlist does not define {MACRO}")
    nodes, _ = instance(calls[0])
    ports = definitions[MACRO][0]
    if len(nodes) != len(ports):
        raise BenchError(f"{calls[0][0]} has {len(nodes)} nodes for the {len(ports)} ports of {MACRO}")
    macro = Macro(calls[0][0], ports=set(nodes))
    expand(definitions, MACRO, calls[0][0], dict(zip(ports, nodes)), macro)
    if not macro.meters:
        raise BenchError(f"{MACRO} holds no supply ammeter")
    return macro


def expand(definitions, name, path, binding, macro):
    def node(word):
        if word in ("0", "gnd"):
            return "0"
        return binding.get(word, f"{path}.{word}")

    for words in definitions[name][1]:
        element = f"{path}.{words[0]}"
        if words[0].startswith("x"):
            nodes, cell = instance(words)
            if cell in definitions:
                ports = definitions[cell][0]
                if len(ports) != len(nodes):
                    raise BenchError(f"{element} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
                expand(definitions, cell, element, dict(zip(ports, map(node, nodes))), macro)
            elif KIT_MOS.fullmatch(cell) and len(nodes) == 4:
                drain, gate, source, _ = map(node, nodes)
                macro.devices.append(Device(element, KIT_MOS.fullmatch(cell)[1], drain, gate, source, cell))
            else:
                raise BenchError(f"{element} is a {cell}, which is neither a kit MOS nor defined in the netlist")
        elif words[0].startswith("c"):
            continue
        elif name == MACRO and words[0].startswith("vi_") and len(words) >= 3:
            macro.meters[node(words[1])] = "i_" + words[0][3:]
        else:
            raise BenchError(f"{element} is an element that the net table does not handle")


# attribution

@dataclass
class Entry:
    device: Device
    start: str          # supply or header net the charge comes from
    net: str            # net it reaches, through any series stack
    block: str

    @property
    def orientation(self):
        """+1 where the channel current from start is id x sign(vds), -1 where it is the opposite.

        ngspice gives id as a magnitude in either direction, and vds as type x (Vd - Vs) in the order that
        the netlist lists drain and source.
        """
        polarity = 1 if self.device.kind == "n" else -1
        return polarity if self.start == self.device.drain else -polarity


@dataclass
class Plan:
    macro: str
    entries: list
    meters: dict        # supply net: ammeter column
    blocks: dict        # supply net: block

    def columns(self):
        """Column of each entry in the device table, named after its device."""
        names = ["d_" + entry.device.path.replace(".", "_") for entry in self.entries]
        if len(set(names)) != len(names):
            raise BenchError("two saved devices share a column name")
        return names

    def name(self, net):
        """A net as seen from the macro's top level."""
        if net == "0":
            return "ground"
        return net[len(self.macro) + 1:] if net.startswith(self.macro + ".") else net


def meter_blocks(meters):
    """Block of each supply net, from its ammeter's name, checked against the top level's own list."""
    expected = {f"i_{supply}_{block}": block for block, supply in blanktrack.energy_meters()}
    if set(meters.values()) != set(expected):
        raise BenchError(f"the netlist's ammeters {sorted(meters.values())} are not the top level's {sorted(expected)}")
    return {net: expected[column] for net, column in meters.items()}


def attribute(macro):
    """Each device that draws from a supply, followed through any series stack to the net it drives.

    A node with no gate on it and only devices of one type is inside a pull-up network. Where such a node
    feeds more than one device onward (a header shared by rows), it is a net of its own, and the devices it
    feeds are saved and followed as if it were a supply.
    """
    blocks = meter_blocks(macro.meters)
    supplies = set(macro.meters)
    channel, gated = defaultdict(list), set()
    for device in macro.devices:
        channel[device.drain].append(device)
        if device.source != device.drain:
            channel[device.source].append(device)
        gated.add(device.gate)

    def inner(node):
        kinds = {device.kind for device in channel[node]}
        return (node not in supplies and node not in macro.ports and node != "0" and node not in gated
                and len(channel[node]) >= 2 and len(kinds) == 1)

    # distance from a supply through inner nodes
    distance = {node: 0 for node in supplies}
    front = list(supplies)
    while front:
        following = []
        for node in front:
            for device in channel[node]:
                far = device.other(node)
                if far not in distance and inner(far):
                    distance[far] = distance[node] + 1
                    following.append(far)
        front = following

    def downstream(node):
        found = []
        for device in channel[node]:
            far = device.other(node)
            if far in distance and distance[far] == distance[node]:
                raise BenchError(f"{device.path} bridges two nodes of a pull-up network, {node} and {far}")
            if far not in distance or distance[far] > distance[node]:
                found.append(device)
        return found

    def ends(node):
        if not inner(node):
            return {node}
        found = set()
        for device in downstream(node):
            found |= ends(device.other(node))
        return found or {node}

    entries, headers = [], set()

    def follow(device, start, block):
        node = device.other(start)
        targets = ends(node)
        if len(targets) == 1:
            entries.append(Entry(device, start, targets.pop(), block))
            return
        entries.append(Entry(device, start, node, block))
        if node not in headers:
            headers.add(node)
            for onward in downstream(node):
                follow(onward, node, block)

    for device in macro.devices:
        ends_on = {device.drain, device.source} & supplies
        if not ends_on or device.drain == device.source:
            continue
        if len(ends_on) == 2:
            raise BenchError(f"{device.path} joins two supplies, {device.drain} and {device.source}")
        supply = ends_on.pop()
        follow(device, supply, blocks[supply])
    return Plan(macro.name, entries, dict(macro.meters), blocks)


def plan_of(folder):
    return attribute(flatten(cards(Path(folder) / DECK, folder)))


def run_script(plan):
    """Saves the devices' id and vds, runs the analysis, and writes each device's current from its start node.

    ngspice drops the saves of a sourced script when the script ends, so the analysis runs inside it.
    """
    vectors = list(dict.fromkeys(entry.device.vector(quantity) for entry in plan.entries for quantity in ("id", "vds")))
    lines = ["*ng_script"]
    lines += ["save " + " ".join(vectors[index:index + SAVE_LINE]) for index in range(0, len(vectors), SAVE_LINE)]
    lines.append("run")
    for entry, column in zip(plan.entries, plan.columns()):
        current, voltage = entry.device.vector("id"), entry.device.vector("vds")
        lines.append(f"let {column} = {entry.orientation} * {current} * (2 * pos({voltage}) - 1)")
    lines.append(f"wrdata {DEVICE_TABLE} " + " ".join(plan.columns()))
    return "\n".join(lines) + "\n"


def write_scripts(folder):
    script = Path(folder) / RUN_SCRIPT
    script.unlink(missing_ok=True)
    script.write_text(run_script(plan_of(folder)))


# figures

def windows():
    windows = [(sequence.edge(index) * 1e-9, sequence.edge(index + 1) * 1e-9) for index in sequence.toggling_reads()]
    if not windows:
        raise BenchError("the cycle list has no toggling read")
    return windows


def per_read(time, values, spans):
    """Mean integral of values over the spans, for a waveform that is linear between samples."""
    if len(values) != len(time):
        raise BenchError("a column is not as long as the time column")
    cumulative = [0.0]
    for index in range(1, len(time)):
        cumulative.append(cumulative[-1] + 0.5 * (values[index] + values[index - 1]) * (time[index] - time[index - 1]))

    def up_to(at):
        if not time[0] <= at <= time[-1]:
            raise BenchError(f"{at:g} s lies outside the run")
        index = min(max(bisect_right(time, at) - 1, 0), len(time) - 2)
        share = (at - time[index]) / (time[index + 1] - time[index])
        value = values[index] + share * (values[index + 1] - values[index])
        return cumulative[index] + 0.5 * (values[index] + value) * (at - time[index])

    return sum(up_to(stop) - up_to(start) for start, stop in spans) / len(spans)


def net_charges(plan, devices):
    """Charge a toggling read draws into each (block, net), in C, from the device table.

    A header's own charge is what its feeders bring less what the devices on it carry onward.
    """
    time = macro_post.column(devices, "time")
    spans = windows()
    charges = defaultdict(float)
    for entry, column in zip(plan.entries, plan.columns()):
        charge = per_read(time, macro_post.column(devices, column), spans)
        charges[(entry.block, entry.net)] += charge
        if entry.start not in plan.meters:
            charges[(entry.block, entry.start)] -= charge
    return dict(charges)


def meter_charges(plan, table):
    """Charge each block draws a toggling read, in C, from its ammeters."""
    time = macro_post.column(table, "time")
    spans = windows()
    charges = defaultdict(float)
    for supply, column in plan.meters.items():
        charges[plan.blocks[supply]] -= per_read(time, macro_post.column(table, column), spans)
    return dict(charges)


def budget_line(plan, block, net):
    name = plan.name(net)
    for key, _, _, patterns in BUDGET:
        if any(block == owner and re.fullmatch(pattern, name) for owner, pattern in patterns):
            return key
    return None


def net_figures(plan, table, devices, vdd):
    """Energy of every switching net, each budget line's sum, and the nets' agreement with the ammeters."""
    if macro_post.column(devices, "time") != macro_post.column(table, "time"):
        raise BenchError("the device table and the ammeter table have different time steps")
    charges = net_charges(plan, devices)
    meters = meter_charges(plan, table)

    # every block's nets against its ammeters
    drawn = defaultdict(float)
    for (block, _), charge in charges.items():
        drawn[block] += charge
    for block, metered in meters.items():
        error = abs(drawn[block] - metered) * vdd * 1e12
        if error > max(NET_TOLERANCE * abs(metered) * vdd * 1e12, NET_FLOOR_PJ):
            raise BenchError(f"the nets of {block} draw {drawn[block] * 1e15:.1f} fC a read against "
                             f"{metered * 1e15:.1f} fC in its ammeters")

    nets, lines = [], {key: 0.0 for key, _, _, _ in BUDGET}
    other = 0.0
    for (block, net), charge in charges.items():
        if abs(charge) < SWITCHING_FC * 1e-15:
            other += charge
            continue
        key = budget_line(plan, block, net)
        if key is None:
            raise BenchError(f"the switching net {plan.name(net)} of {block} ({charge * 1e15:.1f} fC) "
                             "fits no budget line")
        lines[key] += charge
        nets.append((key, block, plan.name(net), charge))
    total = sum(charges.values())
    metered = sum(meters.values())
    if metered <= 0:
        raise BenchError("the ammeters read no charge in the toggling reads")
    result = {f"net_{key}_pj": charge * vdd * 1e12 for key, charge in lines.items()}
    result["net_other_pj"] = other * vdd * 1e12
    result["net_total_pj"] = total * vdd * 1e12
    result["net_meters_pj"] = metered * vdd * 1e12
    result["net_error_pct"] = 100 * (total - metered) / metered
    order = [key for key, _, _, _ in BUDGET]
    nets.sort(key=lambda net: (order.index(net[0]), -net[3]))
    return result, nets


def net_table(result, nets, vdd):
    """The nets, then the budget lines, as text with no figure in it."""
    rows = ["switching nets, charge and energy a toggling read", "line | block | net | fC | pJ"]
    rows += [f"{key} | {block} | {net} | {charge * 1e15:.1f} | {charge * vdd * 1e12:.4f}"
             for key, block, net, charge in nets]
    rows += ["", "budget line | measured pJ | budget pJ"]
    for key, title, budget, _ in BUDGET:
        rows.append(f"{title} | {result[f'net_{key}_pj']:.3f} | {budget:.2f}")
    rows.append(f"crowbar and contention | in the lines above | {CROWBAR_BUDGET_PJ:.2f}")
    rows.append(f"nets under {SWITCHING_FC:g} fC each | {result['net_other_pj']:.3f} |")
    rows.append(f"total of the nets | {result['net_total_pj']:.3f} | {BUDGET_TOTAL_PJ:.2f}")
    rows.append(f"ammeters | {result['net_meters_pj']:.3f} |")
    return "\n".join(rows)


def figures(table, vdd):
    if macro_post.column(table, "time")[-1] < sequence.edge(len(sequence.CYCLES)) * 1e-9:
        raise BenchError("the run stops before the last read ends")
    energies = {}
    for block, supply in blanktrack.energy_meters():
        energy = macro_post.read_energy_pj(table, vdd, f"i_{supply}_{block}")
        energies[block] = energies.get(block, 0.0) + energy
    total = sum(energies.values())
    supplies = macro_post.read_energy_pj(table, vdd, "ivdd") + macro_post.read_energy_pj(table, vdd, "ivdda")

    # the blocks must account for everything the supplies deliver
    if abs(total - supplies) > TOLERANCE * abs(supplies):
        raise BenchError(f"the blocks draw {total:.4f} pJ a read but the supplies deliver {supplies:.4f} pJ")

    result = {f"{block}_pj": energy for block, energy in energies.items()}
    result["total_pj"] = total
    result["supply_pj"] = supplies
    return result


def main():
    # called from the deck, in the run's folder, before the analysis
    if sys.argv[1:] == ["--scripts"]:
        try:
            write_scripts(Path.cwd())
        except BenchError as error:
            print(f"Error: energy_post: {error}")
            return 1
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = macro_post.read_table(folder / TABLE)
        vdd = macro_post.supply_voltage(table)
        result = figures(table, vdd)
        plan = plan_of(folder)
        nets, listing = net_figures(plan, table, macro_post.read_table(folder / DEVICE_TABLE), vdd)
    except BenchError as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1
    for name, value in {**result, **nets}.items():
        print(f"{name} = {value:.6g}")
    print(net_table(nets, listing, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
