#!/usr/bin/env python3
# Hand values and row limits of the cascode mirrors, from the built netlists and each corner's operating point

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CURRENT = 20e-6
MARGIN_CURRENT = 30e-6
BAND = 1e-3
ROUT_ALLOWANCE = 0.8
SIGMA_ALLOWANCE = 1.3
IN_V_ALLOWANCE = 1.05
RATIO_LIMIT_PCT = 0.5
MARGIN_BUDGET_MV = 50.0
VOLTAGE_STEP = 0.01
SWEEP_ABOVE = 0.5
SWEEP_BELOW = 0.6
SWEEP_STEP = 0.005

# Lower device: xm4 (input) and xm2 (output); upper: xm3 over xm4 and xm1 over xm2.
TOPOLOGY = {
    "xm1": ("iout", "iin", "mid_out", "RAIL"),
    "xm2": ("mid_out", "iin", "RAIL", "RAIL"),
    "xm3": ("iin", "iin", "mid_in", "RAIL"),
    "xm4": ("mid_in", "iin", "RAIL", "RAIL"),
}


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    limits: str
    config: str
    bench: str
    nmos: str
    pmos: str
    count_key: str
    suffix: str
    element: str
    gmb: str

    def header(self, pdk_root, process):
        if self.name == "sky130":
            return f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
        return f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}\n"

    def spiceinit(self, pdk_root):
        if self.name == "sky130":
            # The kit's models need ngspice's HSPICE compatibility, else nf does not split w into fingers.
            return "set ngbehavior=hsa\nset ng_nomodcheck\n"
        osdi = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
        return f"osdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\n"

    def parameter(self, instance, device, model, name):
        return f"@{self.element}.{instance}.{device}.{self.element}{model}[{name}]"

    def size(self, device):
        return f"w={device.w:g}{self.suffix} l={device.l:g}{self.suffix} {self.count_key}={device.fingers}"


KITS = {
    "sky130": Kit("sky130", "signoff/primitives_sky130.limits.toml", "signoff/primitives_sky130.toml", "tb/cascode_mirror.sp",
                  "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "nf", "", "m", "gmbs"),
    "sg13g2": Kit("sg13g2", "signoff/primitives_sg13g2.limits.toml", "signoff/primitives_sg13g2.toml", "tb/cascode_mirror_sg13g2.sp",
                  "sg13_lv_nmos", "sg13_lv_pmos", "ng", "u", "n", "gmb"),
}



# netlist

@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int

    @property
    def finger_w(self):
        return self.w / self.fingers


def kit_length(text, kit):
    """A length in microns: a bare number on SKY130, a number with u on SG13G2."""
    if kit.suffix:
        if not text.endswith(kit.suffix):
            raise ValueError(f"{text} has no {kit.suffix}")
        text = text[:-len(kit.suffix)]
    return float(text)


def delta_of(lower, upper):
    """The body-effect factor that the drawn widths stand for, from (W/L)3 = (1+d)^2/d^2 (W/L)4."""
    ratio = (upper.w / upper.l) / (lower.w / lower.l)
    if ratio <= 1:
        raise HandError(f"the upper device is {ratio:.3f} times the lower one, not wider")
    return 1 / (math.sqrt(ratio) - 1)


def read_cell(text, cell, rail, kit):
    """The four mirror devices of a written .subckt, checked against the ACCCM's nets and the kit's device."""
    model = kit.nmos if rail == "vss" else kit.pmos
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise HandError(f"{cell} is defined more than once")
            start = index
    if start is None:
        raise HandError(f"no subcircuit {cell}")
    if lines[start].split()[2:] != ["iin", "iout", rail]:
        raise HandError(f"{cell} has ports {lines[start].split()[2:]}, not iin iout {rail}")

    devices = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("+"):
            raise HandError(f"{cell}: continuation lines are not read")
        name = words[0].lower()
        if name not in TOPOLOGY:
            continue
        if len(words) < 6:
            raise HandError(f"{cell}: {name} is not a device line: {line!r}")
        nets = tuple(words[1:5])
        expected = tuple(rail if net == "RAIL" else net for net in TOPOLOGY[name])
        if nets != expected:
            raise HandError(f"{cell}: {name} is on {' '.join(nets)}, not {' '.join(expected)}")
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        try:
            w, l = (kit_length(values[key], kit) for key in ("w", "l"))
            fingers = int(values[kit.count_key])
        except (KeyError, ValueError) as error:
            raise HandError(f"{cell}: {name} has no {kit.name} w, l and {kit.count_key} ({error})") from None
        if not (w > 0 and l > 0 and fingers > 0):
            raise HandError(f"{cell}: {name} has w={w} l={l} {kit.count_key}={fingers}")
        if words[5] != model:
            raise HandError(f"{cell}: {name} is a {words[5]}, not a {model}")
        if name in devices:
            raise HandError(f"{cell}: {name} is written twice")
        devices[name] = Device(words[5], w, l, fingers)

    missing = sorted(set(TOPOLOGY) - set(devices))
    if missing:
        raise HandError(f"{cell} has no {', '.join(missing)}")
    if devices["xm1"] != devices["xm3"] or devices["xm2"] != devices["xm4"]:
        raise HandError(f"{cell}: the input and output devices differ in size")
    return devices["xm4"], devices["xm3"]


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(text):
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in tomllib.loads(text).get("corner", [])]
    if not corners:
        raise HandError("no [[corner]] in the limits file")
    return corners


def read_windows(deck):
    """Output-resistance windows, from the rail, that the bench sweeps between."""
    windows = {}
    for polarity in ("n", "p"):
        found = []
        for end in ("low", "high"):
            match = re.search(rf"\b{polarity}1x1_rout_{end}\s*=\s*([0-9.]+)", deck)
            if not match:
                raise HandError(f"the bench sets no {polarity}1x1_rout_{end}")
            found.append(float(match.group(1)))
        if not found[0] < found[1]:
            raise HandError(f"the {polarity}1x1 window {found} is empty")
        windows[polarity] = tuple(found)
    return windows


def read_loads(deck, kit):
    """The diode loads' sizes as the bench writes them: a PMOS for the NMOS cell and an NMOS for the PMOS cell."""
    loads = {}
    for polarity, model in (("n", kit.pmos), ("p", kit.nmos)):
        found = [line.split() for line in deck.splitlines() if line.split()[:1] == [f"xload_{polarity}1x1"]]
        if len(found) != 1:
            raise HandError(f"the bench has {len(found)} xload_{polarity}1x1 lines, one expected")
        words = found[0]
        if len(words) < 7 or words[5] != model:
            raise HandError(f"xload_{polarity}1x1 is not a {model} with its size: {' '.join(words)}")
        loads[polarity] = " ".join(words[6:])
    return loads


# mismatch constants

@dataclass(frozen=True)
class Mismatch:
    vth: float          # V um
    current: float      # relative, um
    width: float        # um
    length: float       # um
    geometry: tuple = ()

    def finger(self, w, l):
        factor = 1.0
        if self.geometry:
            n = self.geometry
            factor = (n[0] * n[1] / l + n[2]) * (n[3] * n[4] / w + n[5]) * (n[6] * n[7] / (w * l) + n[8])
        area = math.sqrt(w * l)
        vth = self.vth / area * factor
        current = math.sqrt((self.current / area) ** 2 + (self.width / w) ** 2 + (self.length / l) ** 2)
        return vth, current


NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def parameter(text, name):
    found = re.findall(rf"\b{re.escape(name)}\s*=\s*{NUMBER}", text)
    if len(set(found)) != 1:
        raise HandError(f"{name} is set {len(found)} times with {sorted(set(found))}, once expected")
    return float(found[0])


def sky130_mismatch(global_text, fet_text, device):
    vth = parameter(global_text, f"sw_mm_vth0_{device}")
    geometry = ()
    if "__nfet_" in device:
        block = re.search(rf"\.subckt\s+{device}\s.*?\.ends", fet_text, re.S | re.I)
        if not block:
            raise HandError(f"no subcircuit {device} in the kit's models")
        shape = r"\(#\*#/l\+#\)\*\(#\*#/w\+#\)\*\(#\*#/\(w\*l\)\+#\)".replace("#", NUMBER)
        match = re.search(r"delvto\s*=\s*\{swx_vth\*" + shape + r"\}", block.group(0).replace(" ", ""))
        if not match:
            raise HandError(f"{device}: the threshold shift no longer reads swx_vth times the geometry factor")
        geometry = tuple(float(value) for value in match.groups())
    return Mismatch(vth, 0.0, 0.0, 0.0, geometry)


def sg13g2_mismatch(text, device):
    prefix = device.replace("sg13_", "sg13g2_", 1)
    return Mismatch(parameter(text, f"{prefix}_delvto_mm"),
                    parameter(text, f"{prefix}_factuo_mm"),
                    parameter(text, f"{prefix}_dw_mm") * 1e6,
                    parameter(text, f"{prefix}_dl_mm") * 1e6)


def kit_mismatch(kit, pdk_root, device):
    try:
        if kit.name == "sky130":
            folder = Path(pdk_root) / "sky130A/libs.tech/combined/continuous"
            return sky130_mismatch((folder / "models_global.spice").read_text(),
                                   (folder / "models_fet.spice").read_text(), device)
        folder = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
        return sg13g2_mismatch((folder / "sg13g2_moslv_mismatch.lib").read_text(), device)
    except OSError as error:
        raise HandError(f"cannot read the kit's mismatch constants ({error})") from None


# operating points

def deck(kit, corner, pdk_root, cells, lower, delta, windows, loads):
    """One ngspice run: the loads and lower devices alone, and copies of each cell at its points."""
    rail = {"n": "0", "p": "vdd"}
    lines = [f"* cascode mirror operating points at {corner.name}", kit.header(pdk_root, corner.process),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".include {cell}" for cell in cells]
    lines += ["vdd vdd 0 {vdd}", ""]

    def from_rail(polarity, node):
        return f"v({node})" if polarity == "n" else f"(v(vdd) - v({node}))"

    # loads alone: the NMOS cell's at 20 and 30 uA, the PMOS cell's at 20 uA
    lines += ["* loads alone"]
    for amps in (20, 30):
        lines += [f"iload_n{amps} load_n{amps} 0 {amps}u",
                  f"xload_n{amps} load_n{amps} load_n{amps} vdd vdd {kit.pmos} {loads['n']}"]
    lines += ["iload_p20 vdd load_p20 20u",
              f"xload_p20 load_p20 load_p20 0 0 {kit.nmos} {loads['p']}", ""]

    # lower devices alone: diodes at 10, 20 and 30 uA, and one at the onset of saturation
    for polarity in ("n", "p"):
        model = kit.nmos if polarity == "n" else kit.pmos
        size = kit.size(lower[polarity])
        lines += [f"* {polarity} lower device alone"]
        for amps in (10, 20, 30):
            node = f"dio_{polarity}{amps}"
            if polarity == "n":
                lines += [f"i{node} vdd {node} {amps}u", f"x{node} {node} {node} 0 0 {model} {size}"]
            else:
                lines += [f"i{node} {node} 0 {amps}u", f"x{node} {node} {node} vdd vdd {model} {size}"]
        low, mid, high = (from_rail(polarity, f"dio_{polarity}{amps}") for amps in (10, 20, 30))
        threshold = f"(({low}) * sqrt(3) - ({high})) / (sqrt(3) - 1)"
        onset = f"(({mid}) - {threshold}) / {1 + delta[polarity]:.6f}"
        if polarity == "n":
            lines += [f"bvt_n vt_n 0 v = {threshold}",
                      f"egate_n gate_n 0 dio_n20 0 1",
                      f"bdrain_n drain_n 0 v = {onset}",
                      f"vonset_n drain_n onset_n 0",
                      f"xonset_n onset_n gate_n 0 0 {model} {size}", ""]
        else:
            lines += [f"bvt_p vt_p 0 v = {threshold}",
                      f"egate_p gate_p 0 dio_p20 0 1",
                      f"bdrain_p drain_p 0 v = v(vdd) - {onset}",
                      f"vonset_p onset_p drain_p 0",
                      f"xonset_p onset_p gate_p vdd vdd {model} {size}", ""]

    # cell copies: output at the input's voltage, at the load's, and at the window's middle
    copies = []
    for polarity in ("n", "p"):
        low, high = windows[polarity]
        middle = (low + high) / 2
        points = [("match", 20, f"{polarity}_match_in"), ("ref", 20, f"load_{polarity}20")]
        if polarity == "n":
            points.append(("ref30", 30, "load_n30"))
        points.append(("win", 20, None))
        for point, amps, node in points:
            name = f"{polarity}_{point}"
            copies.append((polarity, name))
            lines += [f"* {polarity}1x1, output at {point}"]
            if polarity == "n":
                lines += [f"i{name} vdd {name}_in {amps}u"]
            else:
                lines += [f"i{name} {name}_in 0 {amps}u"]
            lines += [f"x{name} {name}_in {name}_out {rail[polarity]} cascode_mirror_{polarity}1x1"]
            if node is not None:
                sign = "-" if polarity == "n" else "+"
                lines += [f"voffset_{name} offset_{name} 0 0",
                          f"b{name} {name}_force 0 v = v({node}) {sign} v(offset_{name})"]
            elif polarity == "n":
                lines += [f"v{name}_set {name}_force 0 {middle:g}"]
            else:
                lines += [f"b{name} {name}_force 0 v = v(vdd) - {middle:g}"]
            if polarity == "n":
                lines += [f"vprobe_{name} {name}_force {name}_out 0"]
            else:
                lines += [f"vprobe_{name} {name}_out {name}_force 0"]
            lines += [""]

    lines += [".options reltol=1e-6", "", ".control", "set num_threads=1", "set wr_singlescale", "op"]
    for polarity in ("n", "p"):
        for amps in (10, 20, 30):
            lines += [f"let dio_{polarity}{amps}_v = {from_rail(polarity, f'dio_{polarity}{amps}')}"]
        lines += [f"let vt_{polarity}_v = v(vt_{polarity})",
                  f"let onset_{polarity}_i = abs(i(vonset_{polarity}))",
                  f"let onset_{polarity}_vds = {from_rail(polarity, f'drain_{polarity}')}"]
    lines += ["let load_n20_v = v(load_n20)", "let load_n30_v = v(load_n30)", "let load_p20_v = v(vdd) - v(load_p20)"]
    for polarity, name in copies:
        model = kit.nmos if polarity == "n" else kit.pmos
        lines += [f"let {name}_in_v = {from_rail(polarity, f'{name}_in')}",
                  f"let {name}_out_v = {from_rail(polarity, f'{name}_out')}",
                  f"let {name}_mid_v = {from_rail(polarity, f'x{name}.mid_out')}",
                  f"let {name}_iout = abs(i(vprobe_{name}))"]
        for device in ("xm1", "xm2", "xm4"):
            for quantity, key in (("gm", "gm"), ("gds", "gds"), ("gmb", kit.gmb)):
                lines += [f"let {name}_{device}_{quantity} = abs({kit.parameter('x' + name, device, model, key)})"]
    lines += ["print all", ""]

    # each reference copy swept from SWEEP_ABOVE above its load's voltage to SWEEP_BELOW below it
    for polarity, name in copies:
        if "ref" not in name:
            continue
        model = kit.nmos if polarity == "n" else kit.pmos
        saved = [kit.parameter("x" + name, device, model, key)
                 for device, key in (("xm1", "gm"), ("xm1", kit.gmb), ("xm1", "gds"), ("xm2", "gds"))]
        lines += [f"save all {' '.join(saved)}",
                  f"dc voffset_{name} {-SWEEP_ABOVE:g} {SWEEP_BELOW:g} {SWEEP_STEP:g}",
                  f"let out_v = {from_rail(polarity, f'{name}_out')}",
                  f"let current = abs(i(vprobe_{name}))"]
        columns = ["out_v", "current"]
        for column, parameter in zip(("gm1", "gmb1", "gds1", "gds2"), saved):
            lines += [f"let {column} = abs({parameter})"]
            columns.append(column)
        lines += [f"wrdata {name}.txt {' '.join(columns)}", ""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), copies


def read_sweep(text, name):
    """Rows of (out_v, current, gm1, gmb1, gds1, gds2) that wrdata wrote with one scale."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise HandError(f"{name}: line {number} is not numbers: {line!r}") from None
        if len(values) != 7 or not all(math.isfinite(v) for v in values):
            raise HandError(f"{name}: line {number} has {len(values)} values, 7 expected")
        rows.append(tuple(values[1:]))
    if len(rows) < 3:
        raise HandError(f"{name}: {len(rows)} sweep points")
    return rows


def read_values(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise HandError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise HandError(f"{name} = {text} is not finite")
        if name in values:
            raise HandError(f"{name} is printed more than once")
        values[name] = value
    return values


def run_ngspice(text, spiceinit, folder, pdk_root, sweep_names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "hand.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(pdk_root))
    try:
        result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HandError(f"ngspice did not run ({error})") from None
    log = result.stdout + result.stderr
    (folder / "hand.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)|aborted", log, re.M | re.I):
        raise HandError(f"ngspice failed in {folder}, see hand.log")
    sweeps = {}
    for name in sweep_names:
        path = folder / f"{name}.txt"
        if not path.is_file():
            raise HandError(f"ngspice wrote no {path.name} in {folder}")
        sweeps[name] = read_sweep(path.read_text(), name)
    return read_values(log), sweeps


# hand formulas

def value(values, name):
    if name not in values:
        raise HandError(f"{name} is not in the ngspice output")
    return values[name]


def cascode_rout(gm1, gmb1, gds1, gds2):
    """Output resistance of a cascode: r1 + r2 + (gm1 + gmb1) r1 r2."""
    if min(gm1, gds1, gds2) <= 0:
        raise HandError(f"gm1 {gm1}, gds1 {gds1}, gds2 {gds2} must all be positive")
    r1, r2 = 1 / gds1, 1 / gds2
    return r1 + r2 + (gm1 + gmb1) * r1 * r2


class Droop:
    """Output current against output voltage, from the cascode's small-signal conductance.

    Each point gives the output voltage (from the rail) and 1/R_out there, with R_out from
    the cascode formula. The current lost between two voltages is the integral of that
    conductance, by trapezoids.
    """

    def __init__(self, points):
        points = sorted(points)
        if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise HandError("the droop needs two or more distinct output voltages")
        if any(not (g > 0 and math.isfinite(g)) for _, g in points):
            raise HandError("every output conductance must be positive")
        self.points = points

    def charge(self, voltage):
        """Integral of the conductance from the lowest point up to voltage (in A)."""
        low, high = self.points[0][0], self.points[-1][0]
        if not low <= voltage <= high:
            raise HandError(f"{voltage:.3f} V lies outside the swept {low:.3f} to {high:.3f} V")
        total = 0.0
        for (v0, g0), (v1, g1) in zip(self.points, self.points[1:]):
            if voltage <= v0:
                break
            top = min(voltage, v1)
            g_top = g0 + (g1 - g0) * (top - v0) / (v1 - v0)
            total += (top - v0) * (g0 + g_top) / 2
        return total

    def loss(self, reference, voltage):
        """Current at reference minus current at voltage."""
        return self.charge(reference) - self.charge(voltage)

    def compliance(self, reference, current, band=BAND):
        """Lowest voltage from which up to reference the current stays within band of its value there."""
        if current <= 0:
            raise HandError(f"no compliance for a current of {current} A")
        target = band * current
        if self.loss(reference, self.points[0][0]) <= target:
            raise HandError(f"the current stays within the band down to {self.points[0][0]:.3f} V, the sweep's end")
        low, high = self.points[0][0], reference
        for _ in range(60):
            middle = (low + high) / 2
            if self.loss(reference, middle) > target:
                low = middle
            else:
                high = middle
        return high


def predicted_sigma_pct(gm_over_i, finger_sigma, fingers):
    """sigma(dI/I) of the two lower devices, each fingers fingers of one finger_sigma (vth, current)."""
    vth, current = finger_sigma
    device = ((gm_over_i * vth) ** 2 + current ** 2) / fingers
    return 100 * math.sqrt(2 * device)


def round_up(number, figures=2):
    if number <= 0:
        raise HandError(f"{number} has no rounding up to {figures} figures")
    scale = 10 ** (math.floor(math.log10(number)) - figures + 1)
    return math.ceil(round(number / scale, 9)) * scale


def round_up_to(number, step):
    """number rounded up to a whole multiple of step, for voltages to 10 mV"""
    return math.ceil(round(number / step, 9)) * step


def round_down(number, figures=2):
    if number <= 0:
        raise HandError(f"{number} has no rounding down to {figures} figures")
    scale = 10 ** (math.floor(math.log10(number)) - figures + 1)
    return math.floor(round(number / scale, 9)) * scale


def worst(values, pick):
    """The corner and value that pick (min or max) chooses, with every corner present."""
    if not values:
        raise HandError("no corner to choose from")
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


@dataclass
class Hand:
    in_v: float
    mid_design: float
    mid: float
    ref_v: float
    rout_ref: float
    rout_window: float
    compliance: float
    compliance_floor: float
    diode_pct: float
    diode_limit_pct: float
    gm_over_i: float
    margin_mv: float = float("nan")


def droop(sweep, scale=1.0):
    """The droop of a swept reference copy, with every R_out multiplied by scale."""
    return Droop([(out_v, 1 / (scale * cascode_rout(gm1, gmb1, gds1, gds2)))
                  for out_v, _, gm1, gmb1, gds1, gds2 in sweep])


def hand_polarity(values, sweeps, polarity):
    p = polarity
    threshold = value(values, f"vt_{p}_v")
    diode = value(values, f"dio_{p}20_v")
    onset = value(values, f"onset_{p}_i")
    # the lower device at the onset of saturation needs the diode's V_GS plus what its lower drain costs
    in_v = diode + (CURRENT - onset) * (diode - threshold) / (2 * CURRENT)
    mid_design = value(values, f"onset_{p}_vds")

    def rout(name):
        return cascode_rout(value(values, f"{name}_xm1_gm"), value(values, f"{name}_xm1_gmb"),
                            value(values, f"{name}_xm1_gds"), value(values, f"{name}_xm2_gds"))

    ref = f"{p}_ref"
    reference = value(values, f"load_{p}20_v")
    input_v = value(values, f"{ref}_in_v")
    mid = value(values, f"{ref}_mid_v")
    # sweep points with the upper device's drain below its source are left out
    sweep = [row for row in sweeps[ref] if row[0] > mid]
    hand_droop, floor_droop = droop(sweep), droop(sweep, ROUT_ALLOWANCE)
    reach = hand_droop.compliance(reference, CURRENT)
    floor_reach = floor_droop.compliance(reference, CURRENT)
    diode_pct = 100 * abs(hand_droop.loss(reference, input_v)) / CURRENT
    diode_limit = RATIO_LIMIT_PCT + 100 * abs(floor_droop.loss(reference, input_v)) / CURRENT
    gm_over_i = value(values, f"{p}_match_xm2_gm") / value(values, f"{p}_match_iout")
    hand = Hand(in_v, mid_design, mid, reference, rout(ref), rout(f"{p}_win"), reach, floor_reach,
                diode_pct, diode_limit, gm_over_i)
    if p == "n":
        ref30 = "n_ref30"
        reference30 = value(values, "load_n30_v")
        mid30 = value(values, f"{ref30}_mid_v")
        reach30 = droop([row for row in sweeps[ref30] if row[0] > mid30]).compliance(reference30, MARGIN_CURRENT)
        hand.margin_mv = 1e3 * (reference30 - reach30)
    return hand


# report

def limits(kit_name, hands, sigma_pct):
    """Row limits from the hand values of every corner, by the rules of the design note."""
    rows = {}
    for p, prefix in (("n", "cn"), ("p", "cp")):
        by_corner = {corner: hand[p] for corner, hand in hands.items()}
        corner, in_v = worst({c: h.in_v for c, h in by_corner.items()}, max)
        rows[f"{prefix}_in_v"] = ("max", round_up_to(IN_V_ALLOWANCE * in_v, VOLTAGE_STEP), f"{in_v:.3f} V at {corner}")
        corner, rout = worst({c: h.rout_window for c, h in by_corner.items()}, min)
        unit = 1e6
        rows[f"{prefix}_rout"] = ("min", round_down(ROUT_ALLOWANCE * rout / unit), f"{rout / unit:.2f} MOhm at {corner}")
        corner, reach = worst({c: h.compliance_floor for c, h in by_corner.items()}, max)
        rows[f"{prefix}_compliance"] = ("max", round_up_to(reach, VOLTAGE_STEP), f"{by_corner[corner].compliance:.3f} V at {corner}")
        corner, diode = worst({c: h.diode_limit_pct for c, h in by_corner.items()}, max)
        rows[f"{prefix}_diode_ratio"] = ("max", round_up(diode), f"{by_corner[corner].diode_pct:.3f} % at {corner}")
        rows[f"{prefix}_ratio"] = ("max", RATIO_LIMIT_PCT, "wiring only")
        three_sigma = 3 * sigma_pct[p]
        rows[f"{prefix}_ratio_3sigma"] = ("both", round_up(SIGMA_ALLOWANCE * three_sigma), f"3 sigma {three_sigma:.2f} %")
    corner, margin = worst({c: h["n"].margin_mv for c, h in hands.items()}, min)
    rows["cn_margin"] = ("min", MARGIN_BUDGET_MV, f"{margin:.1f} mV at {corner}")
    return rows


def written_limits(text, rows):
    """Each row's limits as the configuration writes them, so that a renewed hand value can be compared."""
    specs = {spec.get("name"): spec for spec in tomllib.loads(text).get("spec", [])}
    written = {}
    for name in rows:
        if name not in specs:
            raise HandError(f"the configuration has no row {name}")
        spec = specs[name]
        bounds = [f"{key} {spec[key]:g}" for key in ("min", "max") if key in spec]
        if not bounds:
            raise HandError(f"row {name} has no limit")
        written[name] = ", ".join(bounds)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand values and row limits of the cascode mirrors at every corner.")
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("--build", type=Path, help="folder of the written views (default build/KIT)")
    parser.add_argument("--work", type=Path, help="folder for the ngspice runs (default: a temporary one)")
    args = parser.parse_args(argv)
    kit = KITS[args.kit]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 2

    try:
        build = args.build or ROOT / "build" / kit.name
        cells = {p: build / f"cascode_mirror_{p}1x1.spice" for p in ("n", "p")}
        lower, upper = {}, {}
        for p, path in cells.items():
            try:
                text = path.read_text()
            except OSError as error:
                raise HandError(f"cannot read {path} ({error})") from None
            rail = "vss" if p == "n" else "vdd"
            lower[p], upper[p] = read_cell(text, f"cascode_mirror_{p}1x1", rail, kit)
        delta = {p: delta_of(lower[p], upper[p]) for p in ("n", "p")}
        corners = read_corners((ROOT / kit.limits).read_text())
        bench = (ROOT / kit.bench).read_text()
        windows, loads = read_windows(bench), read_loads(bench, kit)
        # the loads' size parameters, which the crate writes from the sizing module
        mm_load = build / "bench" / "mm_load.spice"
        if not mm_load.is_file():
            raise HandError(f"no {mm_load}, which gives the loads their size")

        sigma_pct, finger_sigma = {}, {}
        hands = {}
        with tempfile.TemporaryDirectory() as temporary:
            work = args.work or Path(temporary)
            for corner in corners:
                text, copies = deck(kit, corner, pdk_root, [cells["n"], cells["p"], mm_load], lower, delta, windows, loads)
                names = [name for _, name in copies if "ref" in name]
                values, sweeps = run_ngspice(text, kit.spiceinit(pdk_root), work / corner.name, pdk_root, names)
                hands[corner.name] = {p: hand_polarity(values, sweeps, p) for p in ("n", "p")}
        for p in ("n", "p"):
            device = lower[p]
            model = kit.nmos if p == "n" else kit.pmos
            finger_sigma[p] = kit_mismatch(kit, pdk_root, model).finger(device.finger_w, device.l)
            typical = hands.get("typical")
            if typical is None:
                raise HandError("no typical corner for the mismatch prediction")
            sigma_pct[p] = predicted_sigma_pct(typical[p].gm_over_i, finger_sigma[p], device.fingers)
        rows = limits(kit.name, hands, sigma_pct)
        written = written_limits((ROOT / kit.config).read_text(), rows)
    except (HandError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{kit.name}: lower {lower['n']} and {lower['p']}, upper {upper['n']} and {upper['p']}")
    print(f"delta from the drawn widths: n {delta['n']:.4f}, p {delta['p']:.4f}")
    for p in ("n", "p"):
        vth, current = finger_sigma[p]
        print(f"{p}1x1 windows {windows[p]} V, finger sigma(Vth) {1e3 * vth:.3f} mV, current {100 * current:.3f} %, "
              f"gm/I {hands['typical'][p].gm_over_i:.2f} /V, sigma {sigma_pct[p]:.3f} %")
        print(f"{'corner':10} {'in_v':>7} {'mid.d':>6} {'mid':>6} {'ref':>6} {'Rref':>8} {'Rwin':>8} "
              f"{'compl':>6} {'c.floor':>7} {'diode%':>7} {'limit%':>7} {'margin':>7}")
        for corner, hand in hands.items():
            h = hand[p]
            print(f"{corner:10} {h.in_v:7.3f} {h.mid_design:6.3f} {h.mid:6.3f} {h.ref_v:6.3f} {h.rout_ref / 1e6:8.3f} "
                  f"{h.rout_window / 1e6:8.3f} {h.compliance:6.3f} {h.compliance_floor:7.3f} {h.diode_pct:7.3f} "
                  f"{h.diode_limit_pct:7.3f} {h.margin_mv:7.1f}")
    for name, (kind, limit, reason) in rows.items():
        print(f"row {name}: {kind} {limit:g} by the rule, {written[name]} written ({reason})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
