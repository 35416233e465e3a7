#!/usr/bin/env python3
"""Phase margin of the track-and-hold's output mirror loop, and the cell node's step at the phase changes."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "trackhold"
PORTS = "iin iout ibias trk vdd vddck vss"
INPUTS = {"minus": 10e-6, "plus": 30e-6}
PHASES = ("track", "hold")

# Step-halving at typical, 20 ps against 10 ps: step_mv 8.7147 and 8.7432 on SG13G2, 25.0990 and 25.1716
# on SKY130, phase_margin_deg unchanged (63.5449, 59.0057), and equal on the stand-in.
STEP = "20p"

# Inductors this large pass the forced DC values and are open over the whole sweep.
CHOKE = "1e12"
SWEEP = "dec 100 10 100g"

# A loop gain whose phase leads its minimum phase by more than this has a pole in the right half-plane,
# where the Bode phase margin says nothing about stability. Right-half-plane zeros only lag.
LEAD = 20

MOS_MODEL = re.compile(r"(?i)(sky130_fd_pr__[np]fet\w*|sg13_[lh]v_[np]mos)$")
NEEDED = ("g", "hn", "cn", "mkd", "bt", "bb", "dt", "db")
FORCED = ("hn", "bt", "bb", "dt", "db")
BROKEN = "g_broken"
ERROR = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open|"
                   r"too (few|many) parameters|could not find|unknown subckt|failed!")


class Failure(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def on_net(node, net):
    """Whether a node is the net itself or one of its extracted pieces (net__N)."""
    node = node.lower()
    return node == net or node.startswith(net + "__")


def gate_index(words):
    """Index of the gate node in a MOS instance line, or None for any other element."""
    name = words[0].lower()
    if name.startswith("m") and len(words) > 5:
        return 2
    if name.startswith("x"):
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) >= 5 and MOS_MODEL.match(nodes[-1]):
            return 2
    return None


def broken_cell(text):
    """The cell's netlist with the lower gates moved to their own net, and the nets that the decks need as ports."""
    lines = logical_lines(text)
    heads = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{CELL}\s", line)]
    if len(heads) != 1:
        raise Failure(f"the netlist holds {len(heads)} subcircuits named {CELL}")
    head = heads[0]
    end = next((n for n in range(head + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        raise Failure(f"subcircuit {CELL} has no .ends")
    words = lines[head].split()
    named = next((n for n, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    ports, parameters = [word.lower() for word in words[2:named]], words[named:]
    if ports != PORTS.split():
        raise Failure(f"subcircuit {CELL} has ports {' '.join(ports)}, not {PORTS}")

    body, moved, nets = [], [], set()
    for line in lines[head + 1:end]:
        words = line.split()
        nets.update(word.lower() for word in words[1:] if "=" not in word)
        index = gate_index(words)
        if index is not None and on_net(words[index], "g"):
            words[index] = BROKEN
            moved.append(words[0])
            line = " ".join(words)
        body.append(line)
    if not moved:
        raise Failure(f"no MOS of {CELL} has its gate on net g")
    if BROKEN in nets:
        raise Failure(f"{CELL} already has a net named {BROKEN}")
    missing = [net for net in NEEDED if net not in nets]
    if missing:
        raise Failure(f"{CELL} has no net {', '.join(missing)}")

    extra = " ".join(("g", BROKEN) + FORCED)
    header = " ".join([f".subckt {CELL}_broken {PORTS} {extra}", *parameters])
    cell = [header, *body, f".ends {CELL}_broken"]
    return "\n".join(lines[:head] + cell + lines[end + 1:]) + "\n", moved


def simulate(folder, name, deck):
    """Run one deck and return its log, or fail on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise Failure(f"ngspice ran out of time on {path.name}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        line = log[found.start():].split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise Failure(f"ngspice failed on {path.name}: {line}")
    return log


def printed(log, names):
    """The values of 'name = number' lines, each one finite number."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log):
        found.setdefault(name.lower(), []).append(text)
    values = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise Failure(f"{name} was printed {len(texts)} times, not once")
        try:
            value = float(texts[0])
        except ValueError:
            raise Failure(f"{name} = {texts[0]} is not a number") from None
        if not math.isfinite(value):
            raise Failure(f"{name} = {texts[0]} is not finite")
        values[name] = value
    return values


def circuit(title, header, netlist, amps):
    """One cell at one input, with its load, in the bench's supplies."""
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "vddck vddck 0 {vdd}",
        "vss vss 0 0",
        "vsupply supply 0 {vdd}",
        f"iin iin 0 {amps!r}",
        # the step row resolves a fraction of a mV near 1 V, below the default tolerance
        ".options reltol=1e-4",
        "ibias ibias 0 5u",
        "vout load iout 0",
        "xload load supply mm_load",
    ])


def transient(folder, header, netlist):
    """Settled cn and mkd at the ends of periods 2 and 3, and the charge states for the AC runs."""
    values = {}
    for side, amps in INPUTS.items():
        lines = [circuit("* track-and-hold cell node and Mk's drain across the phase changes", header, netlist, amps),
                 f"xdut iin iout ibias trk vdd vddck vss {CELL}",
                 "vtrk trk 0 pulse({vdd} 0 20n 0.1n 0.1n 19.9n 40n)",
                 ".control", "set num_threads=1", f"tran 10p 121n 0 {STEP}"]
        names = []
        # ends of track 2, hold 2, track 3 and hold 3
        for net, times in (("cn", (60, 80, 100, 120)), ("mkd", (60, 80, 100, 120)),
                           ("hn", (120,)), ("bt", (100,)), ("bb", (100,)), ("dt", (120,)), ("db", (120,))):
            for time in times:
                names.append(f"{net}_{side}_{time}")
                lines.append(f"meas tran {names[-1]} find v(xdut.{net}) at={time}n")
        log = simulate(folder, f"transient_{side}", "\n".join(lines + [".endc", ".end", ""]))
        values |= printed(log, names)
    return values


def step_mv(values):
    steps = []
    for side in INPUTS:
        for net in ("cn", "mkd"):
            settled = [values[f"{net}_{side}_{time}"] for time in (60, 80, 100, 120)]
            steps += [abs(after - before) for before, after in zip(settled, settled[1:])]
    return 1e3 * max(steps)


def loop_deck(header, netlist, values, phase, side):
    """The broken cell at one phase and input, with the voltage injection and then the current injection.

    A held clock leaves charge states undefined at DC, so we force them through chokes to their values
    in the clocked transient: the bootstrap capacitor in track, and the hold node and the dummy's
    bootstrap capacitor in hold.
    """
    lines = [circuit("* track-and-hold output mirror loop gain, broken at the lower gates", header, netlist, INPUTS[side]),
             f"xdut iin iout ibias trk vdd vddck vss g gb hn bt bb dt db {CELL}_broken",
             "vtrk trk 0 {vdd}" if phase == "track" else "vtrk trk 0 0",
             "vinj gb g dc 0 ac 1", "iinj 0 g dc 0 ac 0"]
    if phase == "track":
        boot = values[f"bt_{side}_100"] - values[f"bb_{side}_100"]
        lines += [f"lboot bt boot {CHOKE}", f"vboot boot bb dc {boot!r}"]
    else:
        dummy = values[f"dt_{side}_120"] - values[f"db_{side}_120"]
        lines += [f"lhold hn hold {CHOKE}", f"vhold hold 0 dc {values[f'hn_{side}_120']!r}",
                  f"ldummy dt dummy {CHOKE}", f"vdummy dummy db dc {dummy!r}"]
    control = [".control", "set num_threads=1",
               f"ac {SWEEP}", f"wrdata {phase}_{side}_voltage.txt v(g)",
               "alter vinj acmag = 0", "alter iinj acmag = 1",
               f"ac {SWEEP}", f"wrdata {phase}_{side}_current.txt i(vinj)", ".endc", ".end", ""]
    return "\n".join(lines + control)


def response(path, frequency=None):
    """One complex AC vector that wrdata wrote, on the same frequencies as the other."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failure(f"the AC result {path.name} cannot be read: {error}") from None
    if table.shape[1] != 3 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise Failure(f"the AC result {path.name} is garbled: {table.shape} values, {np.sum(~np.isfinite(table))} not finite")
    if frequency is not None and (len(table) != len(frequency) or not np.allclose(table[:, 0], frequency)):
        raise Failure(f"the AC result {path.name} is not on the frequencies of the other injection")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def loop_gains(folder, header, netlist, values):
    gains = {}
    for phase in PHASES:
        for side in INPUTS:
            log = simulate(folder, f"loop_{phase}_{side}", loop_deck(header, netlist, values, phase, side))
            if "Transient op finished" in log:
                print(f"trackhold_stability: note: in {phase} at {side} FS the operating point converged only by "
                      "ngspice's transient fallback", file=sys.stderr)
            # series voltage injection: v(gb) - v(g) = 1; shunt current injection: 1 A into g
            frequency, driven = response(folder / f"{phase}_{side}_voltage.txt")
            _, through = response(folder / f"{phase}_{side}_current.txt", frequency)
            through = -through
            voltage_gain = -driven / (driven + 1)
            current_gain = (1 - through) / through
            gains[phase, side] = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    return frequency, gains


def minimum_phase(frequency, magnitude, index):
    """Phase in degrees that Bode's gain-phase relation gives at one frequency of the sweep."""
    place = np.log(frequency / frequency[index])
    slope = np.diff(np.log(magnitude)) / np.diff(place)
    middle = (place[:-1] + place[1:]) / 2
    return math.degrees(np.sum(slope * np.log(1 / np.tanh(np.abs(middle) / 2)) * np.diff(place)) / math.pi)


def phase_margin(frequency, gain, where):
    """Phase margin in degrees at the worst unity-gain crossing, and the crossing frequency."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not len(crossings):
        raise Failure(f"{where}: the loop gain has no unity-gain crossing between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz "
                      f"(|T| from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    if abs(phase[0]) > 90:
        raise Failure(f"{where}: the loop gain at {frequency[0]:.3g} Hz has a phase of {phase[0]:.1f} deg, so the loop is not negative feedback")
    margins = []
    for n in crossings:
        lead = phase[n] - minimum_phase(frequency, magnitude, n)
        if lead > LEAD:
            raise Failure(f"{where}: at {frequency[n] / 1e6:.4g} MHz the loop gain leads the phase that its magnitude "
                          f"implies by {lead:.1f} deg, so the broken loop has a right-half-plane pole and no phase margin applies")
        fraction = math.log(magnitude[n]) / (math.log(magnitude[n]) - math.log(magnitude[n + 1]))
        at = math.exp(math.log(frequency[n]) + fraction * math.log(frequency[n + 1] / frequency[n]))
        margins.append((180 + phase[n] + fraction * (phase[n + 1] - phase[n]), at))
    return min(margins)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise Failure(f"{error.args[0]} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise Failure(f"{path} is missing")
    broken, moved = broken_cell(netlist.read_text())
    (folder / "broken.spice").write_text(broken)

    values = transient(folder, header.resolve(), netlist.resolve())
    frequency, gains = loop_gains(folder, header.resolve(), (folder / "broken.spice").resolve(), values)
    margins = {}
    for (phase, side), gain in gains.items():
        margin, crossing = phase_margin(frequency, gain, f"{phase} at {side} FS")
        margins[phase, side] = margin
        print(f"phase_margin_{phase}_{side}_deg = {margin:.4f}")
        print(f"crossing_{phase}_{side}_mhz = {crossing / 1e6:.4f}")
    print(f"gates_moved = {len(moved)}")
    print(f"phase_margin_deg = {min(margins.values()):.4f}")
    print(f"step_mv = {step_mv(values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Failure as error:
        print(f"trackhold_stability: {error}", file=sys.stderr)
        sys.exit(1)
