# ------------------------------------------------------------------------------
# stress.py  terminal voltages of every device over a transient
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import numpy as np

from yelbridge.post import Parser, emit, run_command, spice_number
from yelbridge.waves import normalise_name, read_raw

LOW_VOLTAGE = frozenset({
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
})
HIGH_VOLTAGE = frozenset({
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
})
KIT_PREFIX    = "sky130_fd_pr__"
CELL_PREFIX   = "sky130_fd_sc_hd__"
CELL_SUPPLIES = ("vpwr", "vpb", "vgnd", "vnb")
GROUND        = frozenset({"0", "gnd"})
TERMINALS     = ("d", "g", "s", "b")
RUN_DECK     = "stress_run.sp"
RAW_FILE     = "stress.raw"
LOG_FILE     = "stress.log"
LOG_FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted")
LIMITS       = {"lv_vmax_v": 1.98, "hv_vgs_max_v": 5.5, "hv_vds_max_v": 10.5}
RANKED       = 5
COSIM_PATH   = re.compile(r'(sim_args\s*=\s*\[\s*")\$(?:ROOT\b|\{ROOT\})([^"]*)"')


class StressError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r"\s\$\s|\s\$$|;", " " + line, maxsplit=1)[0]
    return line.strip()


def logical_lines(text):
    """Comment-free lines with '+' continuations joined, original case kept."""
    lines = []
    for raw in text.splitlines():
        line = strip_comment(raw)
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    result = []
    current = ""
    depth = 0
    quote = None
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character in "{(":
            depth += 1
            current += character
        elif character in "})":
            depth -= 1
            current += character
        elif character.isspace() and depth == 0:
            if current:
                result.append(current)
            current = ""
        else:
            current += character
    if current:
        result.append(current)
    return result


def split_instance(fields):
    """Net names and the subcircuit name of an X line."""
    end = len(fields)
    for index, word in enumerate(fields[1:], start=1):
        if "=" in word or word == "params:":
            end = index
            break
    if end < 2:
        raise StressError(f"instance {fields[0]} names no subcircuit")
    return fields[1:end - 1], fields[end - 1]


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Deck:
    subcircuits: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)
    redefined: set = field(default_factory=set)


@dataclass
class Device:
    path: str
    model: str
    nets: dict

    @property
    def voltage_class(self):
        return "hv" if self.model in HIGH_VOLTAGE else "lv"


@dataclass
class Worst:
    value: float
    device: str
    model: str
    pair: tuple
    time: float
    nets: tuple = ()


def parse_deck(text):
    deck = Deck()
    stack = []
    in_control = False
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0]

        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue

        if keyword == ".subckt":
            if len(fields) < 2:
                raise StressError(".subckt line without a name")
            ports = []
            for word in fields[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            stack.append(Subcircuit(fields[1], ports))
        elif keyword == ".ends":
            if not stack:
                raise StressError(".ends without .subckt")
            add_subcircuit(deck, stack.pop())
        elif keyword == ".global":
            deck.globals.update(fields[1:])
        elif keyword[0] in "xm":
            (stack[-1].elements if stack else deck.top).append(fields)

    if stack:
        raise StressError(f"subcircuit {stack[-1].name} has no .ends")
    return deck


def add_subcircuit(deck, subcircuit):
    # ngspice keeps the first of two definitions with one name, so the scan does too.
    known = deck.subcircuits.get(subcircuit.name)
    if known is None:
        deck.subcircuits[subcircuit.name] = subcircuit
    elif (known.ports, known.elements) != (subcircuit.ports, subcircuit.elements):
        deck.redefined.add(subcircuit.name)


def flatten(deck):
    """Every kit MOSFET and standard cell below the top level, with global net names."""
    devices = []
    cells = []

    def net_name(net, prefix, ports):
        if net in GROUND:
            return "0"
        if net in ports:
            return ports[net]
        if net in deck.globals:
            return net
        return prefix + net

    def visit(elements, prefix, ports, parents):
        for fields in elements:
            name = fields[0]
            path = prefix + name
            if name[0] == "m":
                if len(fields) < 6:
                    raise StressError(f"MOSFET {path} has too few fields")
                nets, model = fields[1:5], fields[5]
            else:
                nets, model = split_instance(fields)
            nets = [net_name(net, prefix, ports) for net in nets]

            if model in LOW_VOLTAGE or model in HIGH_VOLTAGE:
                if len(nets) != 4:
                    raise StressError(f"MOSFET {path} has {len(nets)} terminals, not 4")
                devices.append(Device(path, model, dict(zip(TERMINALS, nets))))
                continue
            if model.startswith(KIT_PREFIX) and "fet" in model:
                raise StressError(f"MOSFET {path} is a {model}, which has no stress class")
            if model.startswith(KIT_PREFIX):
                continue
            if name[0] == "m":
                raise StressError(f"MOSFET {path} uses model {model}, which is not a kit MOSFET")

            subcircuit = deck.subcircuits.get(model)
            if subcircuit is None:
                raise StressError(f"instance {path} uses unknown subcircuit {model}")
            if len(nets) != len(subcircuit.ports):
                raise StressError(f"instance {path} has {len(nets)} nets, "
                                  f"{model} has {len(subcircuit.ports)} ports")
            if model.startswith(CELL_PREFIX):
                cells.append(Device(path, model, dict(zip(subcircuit.ports, nets))))
                continue
            if model in parents:
                raise StressError(f"subcircuit {model} instantiates itself")
            visit(subcircuit.elements, path + ".", dict(zip(subcircuit.ports, nets)),
                  parents | {model})

    visit(deck.top, "", {}, frozenset())
    for cell in cells:
        if sum(pin in cell.nets for pin in CELL_SUPPLIES) < 2:
            raise StressError(f"standard cell {cell.path} ({cell.model}) has no supply pair")
    return devices, cells


# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

class Voltages:
    def __init__(self, waves):
        if "time" not in waves:
            raise StressError("saved data has no time vector")
        self.time = np.asarray(waves["time"], dtype=float)
        self.waves = {normalise_name(name): np.asarray(values, dtype=float)
                      for name, values in waves.items()}
        self.spans = {}

    def __getitem__(self, node):
        if node == "0":
            return np.zeros_like(self.time)
        try:
            values = self.waves[node]
        except KeyError:
            raise StressError(f"node {node} is not in the saved data") from None
        if values.shape != self.time.shape or not np.all(np.isfinite(values)):
            raise StressError(f"node {node} has a garbled waveform")
        return values

    def span(self, first, second):
        """Largest abs(V(first) - V(second)) and its time."""
        key = tuple(sorted((first, second)))
        if key not in self.spans:
            difference = np.abs(self[first] - self[second])
            index = int(np.argmax(difference))
            self.spans[key] = (float(difference[index]), float(self.time[index]))
        return self.spans[key]


def worst_of(part, pairs, voltages):
    worst = None
    for pair in pairs:
        value, time = voltages.span(part.nets[pair[0]], part.nets[pair[1]])
        if worst is None or value > worst.value:
            worst = Worst(value, part.path, part.model, pair, time)
    return worst


def worst_over(parts, pairs_of, voltages):
    worst = None
    for part in parts:
        candidate = worst_of(part, pairs_of(part), voltages)
        if candidate and (worst is None or candidate.value > worst.value):
            worst = candidate
    return worst


def time_above(voltages, worst, limit):
    """Seconds for which the worst pair of a device spans more than limit."""
    first, second = worst.nets
    difference = np.abs(voltages[first] - voltages[second])
    widths = np.diff(voltages.time)
    over = (difference[1:] > limit) | (difference[:-1] > limit)
    return float(np.sum(widths[over]))


def ranking(parts, pairs_of, voltages, limit, count=RANKED):
    """The count worst devices, each with its worst pair and its time above limit."""
    worst = []
    for part in parts:
        candidate = worst_of(part, pairs_of(part), voltages)
        if candidate:
            candidate.nets = tuple(part.nets[name] for name in candidate.pair)
            worst.append(candidate)
    worst.sort(key=lambda entry: entry.value, reverse=True)
    return [(entry, time_above(voltages, entry, limit)) for entry in worst[:count]]


def scan(text, waves):
    """Worst device for the 1.8 V figure and the two high-voltage figures."""
    devices, cells = flatten(parse_deck(text))
    voltages = Voltages(waves)

    low = [device for device in devices if device.voltage_class == "lv"]
    high = [device for device in devices if device.voltage_class == "hv"]
    if not low and not cells:
        raise StressError("no 1.8 V device or standard cell in the netlist")
    if not high:
        raise StressError("no high-voltage device in the netlist")

    candidates = [
        worst_over(low, lambda device: combinations(TERMINALS, 2), voltages),
        worst_over(cells, lambda cell: combinations(cell.nets, 2), voltages),
    ]
    return {
        "lv_vmax_v": max((worst for worst in candidates if worst), key=lambda worst: worst.value),
        "hv_vgs_max_v": worst_over(high, lambda device: [("g", "s")], voltages),
        "hv_vds_max_v": worst_over(high, lambda device: [("d", "s")], voltages),
    }


def rankings(text, waves):
    """The few worst devices of each figure, with their time above its limit."""
    devices, cells = flatten(parse_deck(text))
    voltages = Voltages(waves)
    low = [device for device in devices if device.voltage_class == "lv"]
    high = [device for device in devices if device.voltage_class == "hv"]
    every_pin = lambda part: combinations(part.nets, 2)
    lv = ranking(low, lambda device: combinations(TERMINALS, 2), voltages, LIMITS["lv_vmax_v"])
    lv += ranking(cells, every_pin, voltages, LIMITS["lv_vmax_v"])
    lv.sort(key=lambda entry: entry[0].value, reverse=True)
    return {
        "lv_vmax_v": lv[:RANKED],
        "hv_vgs_max_v": ranking(high, lambda device: [("g", "s")], voltages,
                                LIMITS["hv_vgs_max_v"]),
        "hv_vds_max_v": ranking(high, lambda device: [("d", "s")], voltages,
                                LIMITS["hv_vds_max_v"]),
    }


def ranking_notes(name, entries):
    notes = []
    for rank, (worst, seconds) in enumerate(entries, start=1):
        pair = "-".join(worst.pair)
        notes.append(f"note: {name} rank {rank}: {worst.value:.4g} V on {worst.device} "
                     f"({worst.model}) {pair} at {worst.time * 1e6:.4g} us, "
                     f"{seconds * 1e9:.4g} ns above {LIMITS[name]:g} V")
    return notes


def gate_steps(waves, electrode, gates, reference_time):
    """Steps between successive divider nodes when the electrode is highest."""
    time, values = after(waves, [electrode], reference_time)[node_name(electrode)]
    moment = time[int(np.argmax(values))]
    voltages = Voltages(waves)
    levels = [float(np.interp(moment, voltages.time, voltages[node_name(gate)]))
              for gate in gates]
    steps = [upper - lower for upper, lower in zip(levels, levels[1:])]
    return steps, float(np.max(values)), float(moment)


def after(waves, nodes, reference_time):
    """Each node's waveform from reference_time on, starting with its value there."""
    time = np.asarray(waves["time"], dtype=float)
    if not time[0] <= reference_time <= time[-1]:
        raise StressError(f"reference time {reference_time:.6g} s lies outside the run "
                          f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    voltages = Voltages(waves)
    later = time > reference_time
    result = {}
    for node in nodes:
        values = voltages[node_name(node)]
        start = np.interp(reference_time, time, values)
        result[node_name(node)] = (np.concatenate(([reference_time], time[later])),
                                   np.concatenate(([start], values[later])))
    return result


def node_name(text):
    name = normalise_name(text)
    return "0" if name in GROUND else name


def deviation(waves, nodes, reference_time):
    """Largest drift of any node from its own value at reference_time."""
    worst = None
    for node, (time, values) in after(waves, nodes, reference_time).items():
        drift = np.abs(values - values[0])
        index = int(np.argmax(drift))
        if worst is None or drift[index] > worst[0]:
            worst = (float(drift[index]), node, float(time[index]))
    return worst


def highest(waves, nodes, reference_time):
    worst = None
    for node, (time, values) in after(waves, nodes, reference_time).items():
        index = int(np.argmax(values))
        if worst is None or values[index] > worst[0]:
            worst = (float(values[index]), node, float(time[index]))
    return worst


def worst_note(name, worst):
    pair = "-".join(worst.pair)
    return (f"worst device: {name} {worst.value:.4g} V on {worst.device} ({worst.model}) "
            f"{pair} at {worst.time * 1e6:.4g} us")


# ------------------------------------------------------------------------------
# Decks and files
# ------------------------------------------------------------------------------

def include_target(fields_text):
    """Path and trailing words of an .include or .lib line, quotes removed."""
    match = re.match(r"\s*\S+\s+(\"[^\"]*\"|'[^']*'|\S+)(.*)$", fields_text)
    if not match:
        raise StressError(f"include line without a path: {fields_text.strip()}")
    return match.group(1).strip("'\""), match.group(2)


def body_lines(path, root):
    """The body deck without title and .end, with include paths made absolute.

    A path is taken relative to the body's own folder, then to the project root.
    """
    try:
        lines = Path(path).read_text().splitlines()[1:]
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path}: cannot read the body deck ({error})") from None

    result = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".end":
            break
        if keyword in (".include", ".inc") or (keyword == ".lib" and len(words) > 2):
            target, rest = include_target(line)
            found = resolve(target, Path(path).parent)
            if not found.exists():
                found = resolve(target, root)
            result.append(f'{words[0]} "{found}"{rest}')
        else:
            result.append(line)
    return result


def resolve(target, base):
    return (Path(base) / Path(target).expanduser()).resolve()


def expand(text, root, folder, seen=()):
    """The text with .include of project files replaced by their own text."""
    result = []
    for line in logical_lines(text):
        if line.split()[0].lower() == ".end":
            break
        if line.split()[0].lower() in (".include", ".inc"):
            target, _ = include_target(line)
            path = resolve(target, folder)
            if not path.exists():
                path = resolve(target, root)
            if path.is_relative_to(root):
                if path in seen:
                    raise StressError(f"{path} includes itself")
                result.append(expand(read_text(path), root, path.parent, (*seen, path)))
                continue
        result.append(line)
    return "\n".join(result)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path}: cannot read ({error})") from None


def control_writes_raw(lines):
    text = "\n".join(lines).lower()
    blocks = re.findall(r"^\s*\.control\b(.*?)^\s*\.endc\b", text, flags=re.S | re.M)
    if not blocks:
        return False
    if any(re.search(r"^\s*write\s+\S*stress\.raw\b", block, flags=re.M) for block in blocks):
        return True
    raise StressError(f"the body's control block does not write {RAW_FILE}")


def save_lines(nodes, width=8):
    names = [f"v({node})" for node in nodes]
    return [".save " + " ".join(names[index:index + width])
            for index in range(0, len(names), width)]


def header_parameters(header_text):
    """Names that the corner's header sets with .param."""
    names = set()
    for line in logical_lines(header_text):
        if line.split()[0].lower() == ".param":
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


def without_parameters(text, names):
    """The text with the body's own defaults for the header's parameters removed.

    The last .param of a name wins in ngspice, so a default left in the body
    would override the corner.
    """
    result = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            result.append(line)
            continue
        kept = [item for item in re.findall(r"(\w+\s*=\s*(?:\{[^}]*\}|'[^']*'|\S+))",
                                                line[len(words[0]):])
                if item.split("=")[0].strip().lower() not in names]
        if kept:
            result.append(".param " + " ".join(kept))
    return "\n".join(result)


def link_cosim(text, root, folder):
    """Co-simulation files named from $ROOT, linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the link has a short
    lower-case name.
    """
    count = 0

    def link(match):
        nonlocal count
        target = resolve(match.group(2).lstrip("/"), root)
        if not target.is_file():
            raise StressError(f"{target}: co-simulation file not built")
        place = Path(folder) / f"cosim{count}"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{match.group(1)}./{place.name}"'

    return COSIM_PATH.sub(link, text)


def run_deck(header, netlist, body, nodes):
    lines = ["yelbridge device stress run",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *body,
             *save_lines(nodes)]
    if not control_writes_raw(body):
        lines += [".control",
                  "set num_threads=1",
                  "set filetype=binary",
                  "run",
                  f"write {RAW_FILE}",
                  "quit",
                  ".endc"]
    return "\n".join(lines + [".end", ""])


def simulate(folder):
    with open(folder / LOG_FILE, "w") as log:
        status = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / LOG_FILE).read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines()
                if any(failure in line for failure in LOG_FAILURES)]
    if status != 0:
        raise StressError(f"ngspice exited with status {status}: "
                          f"{failures[0] if failures else 'see ' + str(folder / LOG_FILE)}")
    if failures:
        raise StressError(f"ngspice log: {failures[0]}")
    return read_raw(folder / RAW_FILE)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StressError(f"{name} is not set")
    return value


def stress(arguments):
    root = Path.cwd().resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = resolve(environment("SIGNOFF_HEADER"), root)
    netlist = resolve(environment("SIGNOFF_NETLIST"), root)
    body_path = resolve(arguments.body, root)
    for path in (header, netlist, body_path):
        if not path.is_file():
            raise StressError(f"{path}: no such file")

    # hierarchy and saved nodes
    body = body_lines(body_path, root)
    text = expand(read_text(netlist), root, netlist.parent) + "\n" + \
        expand("\n".join(body), root, root)
    deck = parse_deck(text)
    devices, cells = flatten(deck)
    probes = arguments.von + arguments.bot + arguments.gate
    watched = {node_name(node) for node in probes + [arguments.electrode or "0"]}
    nodes = {net for part in devices + cells for net in part.nets.values()}
    nodes = sorted((nodes | watched) - {"0"})

    # simulation
    folder.mkdir(parents=True, exist_ok=True)
    run_body = expand("\n".join(body), root, root)
    run_body = without_parameters(run_body, header_parameters(read_text(header)))
    run_body = link_cosim(run_body, root, folder).splitlines()
    (folder / RUN_DECK).write_text(run_deck(header, netlist, run_body, nodes))
    waves = simulate(folder)

    # figures and notes
    worst = scan(text, waves)
    figures = {name: worst[name].value for name in ("lv_vmax_v", "hv_vgs_max_v", "hv_vds_max_v")}
    notes = [worst_note(name, worst[name]) for name in figures]
    for name, entries in rankings(text, waves).items():
        notes += ranking_notes(name, entries)
    notes += [f"note: subcircuit {name} is defined twice, the first definition is used"
              for name in sorted(deck.redefined)]
    if cells:
        notes.append("note: standard cells judged by the largest span between their pins "
                     f"({len(cells)} in this netlist)")
    if arguments.von:
        value, node, time = deviation(waves, arguments.von, arguments.ref_time)
        figures["von_dev_max_v"] = value
        notes.append(f"note: von_dev_max_v on {node} at {time * 1e6:.4g} us")
    if arguments.bot:
        value, node, time = highest(waves, arguments.bot, arguments.ref_time)
        figures["bot_max_v"] = value
        notes.append(f"note: bot_max_v on {node} at {time * 1e6:.4g} us")
    if arguments.gate:
        if not arguments.electrode:
            raise StressError("--gate needs --electrode")
        steps, level, moment = gate_steps(waves, arguments.electrode, arguments.gate,
                                          arguments.ref_time)
        for index, step in enumerate(steps, start=1):
            figures[f"gate_step_{index}_v"] = step
        notes.append(f"note: gate steps from the top at {moment * 1e6:.4g} us, "
                     f"electrode at {level:.4g} V")
    emit(figures, notes)


def main(argv=None):
    command = Parser(prog="yelbridge.stress", description="Device stress figures")
    command.add_argument("--body", required=True)
    command.add_argument("--von", action="append", default=[])
    command.add_argument("--bot", action="append", default=[])
    command.add_argument("--ref-time", type=spice_number, required=True)
    command.add_argument("--electrode")
    command.add_argument("--gate", action="append", default=[])
    return run_command(stress, command.parse_args(argv), "yelbridge.stress")


if __name__ == "__main__":
    sys.exit(main())
