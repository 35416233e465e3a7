# Track-and-hold benches on a behavioural stand-in whose settling, held error, loop gain and steps are known

import importlib.util
import math
import os
import re
import stat
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STANDIN = ROOT / "tests" / "cases" / "trackhold_bench" / "standin.sp"
SETTLE = ROOT / "tb" / "trackhold_settle.sp"
ERROR = ROOT / "tb" / "trackhold_error.sp"
STABILITY = ROOT / "scripts" / "trackhold_stability.py"
NMOS = {"sky130": "sky130_fd_pr__nfet_01v8", "sg13g2": "sg13_lv_nmos"}

FULL_SCALE = 10e-6
INPUTS = [10e-6, 15e-6, 20e-6, 25e-6, 30e-6]
# the stand-in's ramp starts at the middle of the falling clock edge, 19.95 ns before the reading
HOLD_AT_READING = 19.95

DEFAULTS = dict(
    vdd=1.2, tau_rise=0.5e-9, tau_fall=0.5e-9, pedestal=0.0, gain=0.0, slope=0.0, slope_fs=0.0,
    cn_step=1e-3, cn_step_fs=0.0, mkd_step=1e-3, mkd_step_fs=0.0,
    r_sense=1e5, c_sense=1e-12, r_g=1e5, c_g=0.5e-12, gm_lower=1e-4, c_gate=0.2e-12,
    gm_track_minus=1e-5, gm_track_plus=1e-5, gm_hold_minus=1e-5, gm_hold_plus=1e-5,
)

spec = importlib.util.spec_from_file_location("trackhold_stability", STABILITY)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)


def standin(kit="sg13g2"):
    return STANDIN.read_text().replace("KIT_NMOS", NMOS[kit])


def parameters(overrides):
    values = dict(DEFAULTS)
    values.update(overrides)
    return "".join(f".param {name}={value!r}\n" for name, value in values.items())


def figures_of(log):
    figures = {}
    for name, text in re.findall(r"(?m)^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", log):
        figures[name] = float(text)
    return figures


def run_deck(bench, cells=None, **overrides):
    """Figures that a bench deck prints with the stand-in, and the ngspice log."""
    title, body = bench.read_text().split("\n", 1)
    cells = standin() if cells is None else cells
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(f"{title}\n{parameters(overrides)}{cells}{body}")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    return figures_of(log), log


def run_stability(cells=None, kit="sg13g2", path=None, **overrides):
    """Exit code, figures and messages of the stability bench with the stand-in."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "header.spice").write_text(parameters(overrides))
        (folder / "cells.spice").write_text(standin(kit) if cells is None else cells)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder),
                           SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
        if path:
            environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
        result = subprocess.run([sys.executable, str(STABILITY)], cwd=ROOT, capture_output=True, text=True,
                                timeout=300, env=environment)
    return result.returncode, figures_of(result.stdout), result.stdout + result.stderr


def settle_error(tau_rise, tau_fall, track):
    """Worst direction of a 20 uA step's residue after a track of this length, in % of FS."""
    worst = max(math.exp(-track / tau_rise), math.exp(-track / tau_fall))
    return 100 * 20e-6 * worst / FULL_SCALE


def tau_for(error_pct, track):
    return track / math.log(100 * 20e-6 / FULL_SCALE / error_pct)


def held_error(amps, pedestal, gain, slope, slope_fs, at=HOLD_AT_READING):
    """The stand-in's output less its input at a time into hold (ns), in % of FS."""
    offset = amps - 20e-6
    return 100 * (pedestal + gain * offset + (slope + slope_fs * offset / 10e-6) * at) / FULL_SCALE


def loop_margin(gm_amplifier, settings):
    """Phase margin of the stand-in's two-pole loop: every lower gate loads g in the closed loop."""
    low_gain = settings["gm_lower"] * settings["r_sense"] * gm_amplifier * settings["r_g"]
    first = settings["r_sense"] * settings["c_sense"]
    second = settings["r_g"] * (settings["c_g"] + 4 * settings["c_gate"])
    a, b, c = (first * second) ** 2, first ** 2 + second ** 2, 1 - low_gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(omega * first) + math.atan(omega * second))


def gm_for(margin, settings):
    """Amplifier transconductance that gives this phase margin, by bisection (the margin falls with gm)."""
    low, high = 1.1 / (settings["gm_lower"] * settings["r_sense"] * settings["r_g"]), 1.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop_margin(middle, settings) > margin else (low, middle)
    return math.sqrt(low * high)


class Settle(unittest.TestCase):
    def check(self, tau_rise, tau_fall):
        figures, log = run_deck(SETTLE, tau_rise=tau_rise, tau_fall=tau_fall)
        self.assertIn("error_pct", figures, log[-2000:])
        for name, track in (("error_pct", 20e-9), ("error_10ns_pct", 10e-9)):
            expected = settle_error(tau_rise, tau_fall, track)
            self.assertAlmostEqual(figures[name], expected, delta=max(2e-3 * expected, 1e-4), msg=name)
        return figures

    def test_rise_slower(self):
        self.check(2.6e-9, 2.0e-9)

    def test_fall_slower(self):
        self.check(2.0e-9, 2.6e-9)

    def test_limit_20ns(self):
        inside = self.check(tau_for(0.098, 20e-9), 1e-9)
        past = self.check(1e-9, tau_for(0.102, 20e-9))
        self.assertLess(inside["error_pct"], 0.1)
        self.assertGreater(past["error_pct"], 0.1)

    def test_limit_10ns(self):
        inside = self.check(1e-9, tau_for(0.098, 10e-9))
        past = self.check(tau_for(0.102, 10e-9), 1e-9)
        self.assertLess(inside["error_10ns_pct"], 0.1)
        self.assertGreater(past["error_10ns_pct"], 0.1)

    def test_missing_cell_fails(self):
        cells = re.sub(r"(?s)\.subckt trackhold .*?\.ends trackhold\n", "", standin())
        figures, log = run_deck(SETTLE, cells=cells)
        self.assertNotIn("error_pct", figures)
        self.assertRegex(log, r"(?i)error")

    def test_garbled_cell_fails(self):
        figures, log = run_deck(SETTLE, cells=standin().replace("bcn cn vss v =", "bcn cn vss v = ("))
        self.assertNotIn("error_pct", figures)
        self.assertRegex(log, r"(?i)error")


class SampledError(unittest.TestCase):
    def check(self, **terms):
        figures, log = run_deck(ERROR, **terms)
        self.assertIn("total_pct", figures, log[-2000:])
        values = {name: terms.get(name, 0.0) for name in ("pedestal", "gain", "slope", "slope_fs")}
        errors = [held_error(amps, **values) for amps in INPUTS]
        for index, expected in enumerate(errors, 1):
            self.assertAlmostEqual(figures[f"error_pct_{index}"], expected, delta=2e-3, msg=index)
        tails = [held_error(amps, **values) - held_error(amps, **values, at=HOLD_AT_READING - 2) for amps in INPUTS]
        self.assertAlmostEqual(figures["total_pct"], max(map(abs, errors)), delta=2e-3)
        self.assertAlmostEqual(figures["pedestal_pct"], abs(errors[2]), delta=2e-3)
        self.assertAlmostEqual(figures["tail_pct"], max(map(abs, tails)), delta=1e-4)
        return figures

    def test_worst_at_plus_fs(self):
        figures = self.check(pedestal=20e-9, gain=5e-3)
        self.assertAlmostEqual(figures["total_pct"], abs(figures["error_pct_5"]), places=9)

    def test_worst_at_minus_fs(self):
        figures = self.check(pedestal=-20e-9, gain=5e-3)
        self.assertAlmostEqual(figures["total_pct"], abs(figures["error_pct_1"]), places=9)

    def test_total_limit(self):
        # the gain error alone, 1.48 % and 1.52 % of FS at the ends of full scale
        inside = self.check(gain=0.0148)
        past = self.check(gain=-0.0152)
        self.assertLess(inside["total_pct"], 1.5)
        self.assertGreater(past["total_pct"], 1.5)

    def test_pedestal_limit(self):
        inside = self.check(pedestal=-98e-9)
        past = self.check(pedestal=102e-9)
        self.assertLess(inside["pedestal_pct"], 1.0)
        self.assertGreater(past["pedestal_pct"], 1.0)

    def test_tail_limit_and_worst_input(self):
        # 10 nA over the last 2 ns of hold is 0.1 % of FS; the input term puts the worst at either end
        inside = self.check(slope=4.0e-9, slope_fs=0.9e-9)
        past = self.check(slope=4.0e-9, slope_fs=-1.1e-9)
        self.assertLess(inside["tail_pct"], 0.1)
        self.assertGreater(past["tail_pct"], 0.1)
        self.assertGreater(abs(inside["error_pct_5"]), abs(inside["error_pct_1"]))
        self.assertGreater(abs(past["error_pct_1"]), abs(past["error_pct_5"]))

    def test_missing_load_fails(self):
        cells = re.sub(r"(?s)\.subckt mm_load .*?\.ends mm_load\n", "", standin())
        figures, log = run_deck(ERROR, cells=cells)
        self.assertNotIn("total_pct", figures)
        self.assertRegex(log, r"(?i)error")

    def test_garbled_cell_fails(self):
        figures, log = run_deck(ERROR, cells=standin().replace(".ends trackhold", ""))
        self.assertNotIn("total_pct", figures)
        self.assertRegex(log, r"(?i)error")


class Stability(unittest.TestCase):
    def margins(self, track_minus, track_plus, hold_minus, hold_plus, **overrides):
        settings = dict(DEFAULTS, **overrides)
        return {f"gm_{name}": gm_for(margin, settings) for name, margin in
                (("track_minus", track_minus), ("track_plus", track_plus), ("hold_minus", hold_minus), ("hold_plus", hold_plus))}

    def check(self, margins, kit="sg13g2", **overrides):
        settings = dict(self.margins(*margins, **overrides), **overrides)
        code, figures, log = run_stability(kit=kit, **settings)
        self.assertEqual(code, 0, log)
        for name, margin in zip(("track_minus", "track_plus", "hold_minus", "hold_plus"), margins):
            self.assertAlmostEqual(figures[f"phase_margin_{name}_deg"], margin, delta=0.02, msg=name)
        self.assertAlmostEqual(figures["phase_margin_deg"], min(margins), delta=0.02)
        self.assertEqual(figures["gates_moved"], 4)
        return figures

    def test_worse_in_track_sky130(self):
        self.check((55.0, 70.0, 75.0, 80.0), kit="sky130")

    def test_worse_in_hold_sg13g2(self):
        self.check((75.0, 80.0, 70.0, 55.0))

    def test_margin_limit(self):
        inside = self.check((75.0, 60.1, 80.0, 70.0))
        past = self.check((80.0, 75.0, 59.9, 70.0))
        self.assertGreater(inside["phase_margin_deg"], 60)
        self.assertLess(past["phase_margin_deg"], 60)

    def test_exact_with_heavy_gate_load(self):
        # the gates carry most of g's capacitance, so the voltage injection alone is far from the loop gain
        self.check((45.0, 50.0, 65.0, 62.0), c_g=0.05e-12, c_gate=1e-12, r_g=2e5)

    def test_positive_feedback_fails(self):
        settings = {f"gm_{name}": -3e-5 for name in ("track_minus", "track_plus", "hold_minus", "hold_plus")}
        code, figures, log = run_stability(**settings)
        self.assertNotEqual(code, 0)
        self.assertIn("not negative feedback", log)
        self.assertNotIn("phase_margin_deg", figures)

    def test_right_half_plane_pole_fails(self):
        # a negative capacitance on the sensed node puts a pole in the right half-plane, whose lead
        # at the crossing would otherwise read as a wide margin
        settings = {f"gm_{name}": 3e-5 for name in ("track_minus", "track_plus", "hold_minus", "hold_plus")}
        code, figures, log = run_stability(c_sense=-2e-12, **settings)
        self.assertNotEqual(code, 0)
        self.assertIn("right-half-plane pole", log)
        self.assertNotIn("phase_margin_deg", figures)

    def test_step_worst_node_and_input(self):
        margins = (70.0, 70.0, 70.0, 70.0)
        cases = [
            (dict(cn_step=4.9e-3, cn_step_fs=0.2e-3, mkd_step=1e-3, mkd_step_fs=0.0), 5.1),
            (dict(cn_step=1e-3, cn_step_fs=0.0, mkd_step=4.9e-3, mkd_step_fs=-0.2e-3), 5.1),
            (dict(cn_step=-4.0e-3, cn_step_fs=-0.9e-3, mkd_step=2e-3, mkd_step_fs=0.5e-3), 4.9),
        ]
        for steps, expected in cases:
            figures = self.check(margins, **steps)
            self.assertAlmostEqual(figures["step_mv"], expected, delta=1e-3, msg=steps)
            self.assertEqual(figures["step_mv"] > 5, expected > 5)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(Path(folder) / "header.spice"),
                               SIGNOFF_NETLIST=str(Path(folder) / "cells.spice"))
            (Path(folder) / "header.spice").write_text(parameters({}))
            result = subprocess.run([sys.executable, str(STABILITY)], cwd=ROOT, capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cells.spice is missing", result.stderr)
        self.assertNotIn("phase_margin_deg", result.stdout)

    def test_no_gate_on_g_fails(self):
        cells = re.sub(r"(?m)^(x\w+ \w+) g ", r"\1 gate ", standin())
        code, figures, log = run_stability(cells=cells)
        self.assertNotEqual(code, 0)
        self.assertIn("no MOS of trackhold has its gate on net g", log)
        self.assertNotIn("phase_margin_deg", figures)

    def test_ngspice_error_fails(self):
        code, figures, log = run_stability(cells=standin().replace("bmkd mkd vss v =", "bmkd mkd vss v = ("))
        self.assertNotEqual(code, 0)
        self.assertIn("ngspice failed", log)
        self.assertNotIn("phase_margin_deg", figures)

    def test_no_crossing_fails(self):
        # a loop gain below one at every frequency
        settings = {f"gm_{name}": 1e-6 for name in ("track_minus", "track_plus", "hold_minus", "hold_plus")}
        code, figures, log = run_stability(**settings)
        self.assertNotEqual(code, 0)
        self.assertIn("no unity-gain crossing", log)
        self.assertNotIn("phase_margin_deg", figures)

    def test_garbled_value_fails(self):
        # an ngspice that prints every measure as 'nan'
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "ngspice"
            fake.write_text("#!/bin/sh\n"
                            "sed -n 's/^meas tran \\([a-z0-9_]*\\) .*/\\1 = nan/p' \"$2\"\n")
            fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
            code, figures, log = run_stability(path=folder)
        self.assertNotEqual(code, 0)
        self.assertIn("is not finite", log)
        self.assertNotIn("step_mv", figures)

    def test_garbled_number_is_refused(self):
        with self.assertRaises(stability.Failure):
            stability.printed("cn_minus_60 = 0.6.1\n", ["cn_minus_60"])
        with self.assertRaises(stability.Failure):
            stability.printed("cn_minus_60 = 0.6\ncn_minus_60 = 0.7\n", ["cn_minus_60"])
        with self.assertRaises(stability.Failure):
            stability.printed("", ["cn_minus_60"])

    def test_extracted_gate_pieces_and_mos_lines(self):
        cells = "\n".join([
            ".subckt trackhold iin iout ibias trk vdd vddck vss",
            "xmi x g__3 vss vss sg13_lv_nmos w=7.35u l=4.9u ng=1",
            "m1 y g vss vss nch w=1u l=1u",
            "xfsk g nb vss vss sg13_lv_nmos w=8u l=1u ng=2",
            "xgate gx vdd g vss sg13_lv_nmos w=1u l=1u ng=1",
            "xc hn vdd cap_cmim w=10u l=10u",
            "r1 cn mkd 1k", "r2 bt bb 1k", "r3 dt db 1k", "r4 g g__3 10",
            ".ends trackhold", ""])
        broken, moved = stability.broken_cell(cells)
        self.assertEqual(sorted(moved), ["m1", "xmi"])
        self.assertIn("xmi x g_broken vss vss", broken)
        self.assertIn("xfsk g nb vss vss", broken)
        self.assertIn(".subckt trackhold_broken iin iout ibias trk vdd vddck vss g g_broken hn bt bb dt db", broken)


if __name__ == "__main__":
    unittest.main()
