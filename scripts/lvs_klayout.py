#!/usr/bin/env python3
# Kit KLayout LVS of every SG13G2 cell against its own netlist

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# A missing module must not exit 1, which would read as a mismatch.
try:
    import klayout.db as db
except ImportError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)

DECK = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "ng")
CAPACITORS = ("cap_cmim",)
CAPACITOR_PARAMETERS = ("w", "l")
VERDICTS = {
    "INFO : Congratulations! Netlists match.": True,
    "ERROR : Netlists don't match": False,
}
MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
ERROR_PREFIX = re.compile(r"^.*?\|\s*ERROR\s*\|[\s-]*")
NUMBER = re.compile(r"^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[fpnumk])?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# The deck runs in well under 10 s per cell today, so a run that needs 15 min is hung.
TIMEOUT = 900
FINDINGS_SHOWN = 6


class Unusable(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float
    fingers: int

    def parallel_key(self):
        return self.model, self.gate, self.bulk, round(self.length * 1e9), frozenset((self.drain, self.source))

    def nets(self):
        return {self.drain, self.gate, self.source, self.bulk}

    def shorted_nets(self):
        return set()


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    model: str
    width: float
    length: float

    def shorted(self):
        return self.top == self.bottom

    def nets(self):
        return set() if self.shorted() else {self.top, self.bottom}

    def shorted_nets(self):
        return {self.top} if self.shorted() else set()


# Our netlist and its CDL form

def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1) + (match.group(2) or "")) * SCALE[match.group(3)]


def read_netlist(path, cell):
    """Devices of the cell's subcircuit and the CDL text the deck reads."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Unusable(f"cannot read the netlist: {error}")

    devices = []
    pins = []
    cdl = []
    state = "before"
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            cdl.append(line)
            continue

        def refuse(reason):
            raise Unusable(f"netlist line {number} {reason}: {line.strip()}")

        keyword = words[0].lower()
        if state == "before" and keyword == ".subckt":
            if len(words) < 2 or words[1] != cell:
                refuse(f"is not the subcircuit {cell}")
            pins = [pin.lower() for pin in words[2:]]
            state = "inside"
            cdl.append(line)
        elif state == "inside" and keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != cell):
                refuse(f"does not end {cell}")
            state = "after"
            cdl.append(line)
        elif state == "inside" and keyword.startswith("x"):
            # The deck reads a device only under its CDL element letter, so the
            # subcircuit call of the simulation netlist becomes an M or a C line.
            if len(words) > 3 and words[3] in CAPACITORS:
                capacitor = read_capacitor(words, refuse)
                devices.append(capacitor)
                # The deck drops a MIM whose plates share one net from the layout, so a
                # shorted dummy unit stays out of its netlist too.
                cdl.append(f"* shorted: {line.strip()}" if capacitor.shorted() else "C" + line.lstrip())
            else:
                devices.append(read_device(words, refuse))
                cdl.append("M" + line.lstrip())
        else:
            refuse("is not understood")

    if state != "after":
        raise Unusable(f"netlist has no complete .subckt {cell} ... .ends")
    if not devices:
        raise Unusable(f"netlist subcircuit {cell} has no device")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise Unusable("netlist names a device twice")
    if not pins or len(set(pins)) != len(pins):
        raise Unusable(f"netlist subcircuit {cell} has no pins or names a pin twice")
    return pins, devices, "\n".join(cdl) + "\n"


def parameters(words, allowed, refuse):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() not in allowed or key.lower() in values:
            refuse(f"has an unexpected parameter {word}")
        values[key.lower()] = value
    return values


def read_device(words, refuse):
    if len(words) != 6 + len(PARAMETERS) or words[5] not in MODELS:
        refuse(f"is not one {' or '.join(MODELS)} with {', '.join(PARAMETERS)}")
    values = parameters(words[6:], PARAMETERS, refuse)
    try:
        width, length = spice_number(values["w"]), spice_number(values["l"])
        fingers = int(values["ng"])
    except ValueError:
        refuse("has a value that is not a number")
    if width <= 0 or length <= 0 or fingers < 1:
        refuse("has a value out of range")
    drain, gate, source, bulk = (net.lower() for net in words[1:5])
    return Device(words[0].lower(), drain, gate, source, bulk, words[5], length, fingers)


def read_capacitor(words, refuse):
    if len(words) != 4 + len(CAPACITOR_PARAMETERS):
        refuse(f"is not one {' or '.join(CAPACITORS)} with {', '.join(CAPACITOR_PARAMETERS)}")
    values = parameters(words[4:], CAPACITOR_PARAMETERS, refuse)
    try:
        width, length = spice_number(values["w"]), spice_number(values["l"])
    except ValueError:
        refuse("has a value that is not a number")
    if width <= 0 or length <= 0:
        refuse("has a value out of range")
    top, bottom = (net.lower() for net in words[1:3])
    return Capacitor(words[0].lower(), top, bottom, words[3], width, length)


# Deck run

def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unusable("PDK_ROOT is not set, so the kit's LVS deck cannot be found")
    folder = Path(root, *DECK)
    for name in ("run_lvs.py", "sg13g2.lvs"):
        if not (folder / name).is_file():
            raise Unusable(f"the kit's LVS deck has no {name} under $PDK_ROOT")
    return folder


def run_deck(deck, gds, cdl, cell, folder):
    cdl_path = folder / f"{cell}.cdl"
    cdl_path.write_text(cdl)
    command = [
        sys.executable, str(deck / "run_lvs.py"),
        f"--layout={gds.resolve()}",
        f"--netlist={cdl_path.resolve()}",
        f"--run_dir={folder.resolve()}",
        f"--topcell={cell}",
    ]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Unusable(f"the deck did not finish within {TIMEOUT} s")
    output = result.stdout + result.stderr
    (folder / "run_lvs.out").write_text(output)
    if result.returncode != 0:
        errors = [ERROR_PREFIX.sub("", line).strip() for line in output.splitlines() if "ERROR" in line]
        last = errors[-1] if errors else (output.strip().splitlines() or ["no output"])[-1]
        raise Unusable(f"the deck exited {result.returncode} ({last})")


# Report

def verdict(log):
    # run_lvs.py exits 0 on a mismatch as well, so the deck's log decides.
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unusable(f"cannot read the deck's log: {error}")
    found = {value for line, value in VERDICTS.items() if line in text}
    if len(found) != 1:
        raise Unusable(f"the deck's log {log.name} has no single match or mismatch line")
    return found.pop()


def label(item, netlist_side):
    side = "netlist" if netlist_side else "layout"
    # The deck's SPICE reader turns netlist names to upper case.
    name = item.expanded_name()
    name = name.lower() if netlist_side else name
    if isinstance(item, db.Device):
        terminals = []
        definitions = {definition.name: definition.id() for definition in item.device_class().terminal_definitions()}
        order = ("D", "G", "S", "B") if set(definitions) == {"D", "G", "S", "B"} else tuple(definitions)
        for terminal in order:
            net = item.net_for_terminal(definitions[terminal])
            net_name = "open" if net is None else net.expanded_name()
            terminals.append(f"{terminal}={net_name.lower() if netlist_side else net_name}")
        # MOS classes name their sizes W and L, the deck's MIM class w and l
        sizes = {definition.name.upper(): definition.name for definition in item.device_class().parameter_definitions()}
        width, length = item.parameter(sizes["W"]), item.parameter(sizes["L"])
        return f"{side} device {name} ({item.device_class().name} {' '.join(terminals)} W={width:g}u L={length:g}u)"
    kind = {db.Net: "net", db.Pin: "pin", db.SubCircuit: "subcircuit"}.get(type(item), "object")
    return f"{side} {kind} {name}"


def pair_findings(pairs):
    findings = []
    for pair in pairs:
        if pair.status() in MATCHED:
            continue
        layout, netlist = pair.first(), pair.second()
        if layout is None:
            findings.append(f"{label(netlist, True)} has no layout partner")
        elif netlist is None:
            findings.append(f"{label(layout, False)} has no netlist partner")
        else:
            findings.append(f"{label(layout, False)} and {label(netlist, True)} differ")
    return findings


def finger_findings(xref, pair, devices):
    """Our own ng comparison, which the deck leaves out because it sums fingers into W."""
    mos = [device for device in devices if isinstance(device, Device)]
    by_name = {device.name: device for device in devices}
    parallel = defaultdict(list)
    for device in mos:
        parallel[device.parallel_key()].append(device)

    findings = []
    for device_pair in xref.each_device_pair(pair):
        layout, netlist = device_pair.first(), device_pair.second()
        if layout is None or netlist is None:
            continue
        ours = by_name.get(netlist.expanded_name().lower())
        if ours is None:
            raise Unusable(f"the report names a netlist device {netlist.expanded_name()} that the netlist does not have")
        if isinstance(ours, Capacitor):
            continue
        # The deck combines parallel devices on both sides, so a group of them is
        # compared by its total ng and the fingers merged into its layout device.
        group = parallel[ours.parallel_key()]
        written = sum(device.fingers for device in group)
        drawn = 1 + len(list(layout.each_combined_abstract()))
        if drawn != written:
            names = " + ".join(device.name for device in group)
            findings.append(f"{names} ng={written} in the netlist and {drawn} gate fingers in the layout")
    return findings


def read_report(folder, cell, pins, devices):
    """Match and findings of one deck run, read from its log and its report database."""
    matched = verdict(folder / f"{cell}.log")
    report = folder / f"{cell}.lvsdb"
    if not report.is_file():
        raise Unusable(f"the deck wrote no report {report.name}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise Unusable(f"cannot read the report {report.name}: {error}")
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise Unusable(f"the report {report.name} has no comparison")

    findings = []
    top = None
    for pair in xref.each_circuit_pair():
        layout, netlist = pair.first(), pair.second()
        if layout is None or netlist is None:
            side = "netlist" if layout is None else "layout"
            findings.append(f"{side} circuit {(netlist or layout).name} has no partner")
            continue
        if layout.name.lower() == cell.lower() and netlist.name.lower() == cell.lower():
            top = pair, layout
        for pairs in (xref.each_device_pair(pair), xref.each_pin_pair(pair), xref.each_net_pair(pair), xref.each_subcircuit_pair(pair)):
            findings += pair_findings(pairs)
    if top is None:
        findings.insert(0, f"no layout and netlist circuit pair named {cell}")

    if matched and findings:
        raise Unusable(f"the deck reports a match that its report {report.name} contradicts ({findings[0]})")
    # The deck's verdict also holds its port check, so a mismatch with every
    # pair matched is a top-level pin missing or misnamed in the layout.
    if not matched and not findings:
        findings.append("every pair matches, so a top-level pin is missing or misnamed in the layout")
    if top is None:
        return False, findings, ""

    # Walking the nets of a circuit taken from the cross-reference corrupts the heap
    # (KLayout 0.30.12 Python module), so counts come from the netlists themselves.
    pair, layout = top
    drawn = lvs.netlist().circuit_by_name(layout.name)
    written = lvs.reference.circuit_by_name(pair.second().name)
    drawn_devices, written_devices = (len(list(circuit.each_device())) for circuit in (drawn, written))
    if drawn_devices != written_devices:
        findings.insert(0, f"{drawn_devices} devices in the layout and {written_devices} in the netlist")
    # The deck's simplification drops a netlist pin whose net has no device before
    # it compares, so the pin names are compared here. A pin that only shorted
    # dummies touch has no device on either side, and the deck can't see it.
    touched = set().union(*(device.nets() for device in devices))
    dummies = set().union(*(device.shorted_nets() for device in devices))
    compared = [pin for pin in pins if pin in touched or pin not in dummies]
    drawn_pins = sorted(pin.name().lower() for pin in drawn.each_pin())
    if drawn_pins != sorted(compared):
        findings.append(f"pins {' '.join(compared)} in the netlist and {' '.join(drawn_pins)} in the layout")
    findings += finger_findings(xref, pair, devices)
    counts = f"{drawn_devices} devices, {len(list(drawn.each_net()))} nets"
    unseen = [pin for pin in pins if pin not in compared]
    if unseen:
        counts += f", pin {' '.join(unseen)} on shorted dummies only and not compared"
    return not findings, findings, counts


# Cells

def check_cell(cell, folder, runs):
    gds = folder / f"{cell}.gds"
    spice = folder / f"{cell}.spice"
    if not gds.is_file():
        raise Unusable(f"no GDS {gds.name}")
    if not spice.is_file():
        raise Unusable(f"no netlist {spice.name}")
    pins, devices, cdl = read_netlist(spice, cell)
    deck = deck_folder()

    run_folder = runs / cell
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)
    start = time.monotonic()
    run_deck(deck, gds, cdl, cell, run_folder)
    seconds = time.monotonic() - start
    matched, findings, counts = read_report(run_folder, cell, pins, devices)
    return matched, findings, counts, seconds


def main(arguments):
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on every cell of a folder.")
    parser.add_argument("folder", type=Path, help="folder with CELL.gds and CELL.spice")
    parser.add_argument("--runs", type=Path, default=Path("build/lvs_klayout"), help="run folders, one per cell")
    parser.add_argument("--no-layout", action="append", default=[], metavar="CELL",
                        help="a cell whose layout is not drawn yet, so only its netlist is written")
    options = parser.parse_args(arguments)

    cells = sorted({path.stem for pattern in ("*.gds", "*.spice") for path in options.folder.glob(pattern)})
    if not cells:
        print(f"lvs-klayout error: no GDS or netlist in {options.folder}")
        return 2

    errors = mismatches = 0
    for cell in cells:
        if cell in options.no_layout:
            if (options.folder / f"{cell}.gds").is_file():
                print(f"{cell} error: it is listed as having no layout, but {cell}.gds exists")
                errors += 1
            else:
                print(f"{cell} not run: no layout drawn yet, netlist only")
            continue
        try:
            matched, findings, counts, seconds = check_cell(cell, options.folder, options.runs)
        except Unusable as error:
            print(f"{cell} error: {error}")
            errors += 1
            continue
        except Exception as error:
            print(f"{cell} error: {type(error).__name__}: {error}")
            errors += 1
            continue
        ran = f"kit KLayout LVS of {cell}.gds against {cell}.spice in {seconds:.1f} s"
        if matched:
            print(f"{cell} match: {ran}, {counts}")
            continue
        mismatches += 1
        shown = findings[:FINDINGS_SHOWN]
        if len(findings) > FINDINGS_SHOWN:
            shown.append(f"{len(findings) - FINDINGS_SHOWN} more in {options.runs / cell}")
        print(f"{cell} mismatch: {ran}: {'; '.join(shown)}")

    print(f"lvs-klayout: {len(cells)} cells, {len(cells) - errors - mismatches} match, {mismatches} mismatch, {errors} error")
    return 2 if errors else 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
