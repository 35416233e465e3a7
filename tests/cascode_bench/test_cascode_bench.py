# Cascode benches on stand-in cells whose ratio, output resistance and compliance are known exactly

import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STANDINS = ROOT / "tests" / "cases" / "cascode_bench" / "standins.sp"

BENCHES = {
    "sky130": (ROOT / "tb" / "cascode_mirror.sp", 1.8, "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"),
    "sg13g2": (ROOT / "tb" / "cascode_mirror_sg13g2.sp", 1.2, "sg13_lv_pmos", "sg13_lv_nmos"),
}
CURRENT = 20e-6
BAND = 1e-3
COARSE, FINE, DEPTH = 0.02, 0.002, 0.5


def run(kit, **overrides):
    """Figures that the bench prints with the stand-ins, and the ngspice log."""
    bench, vdd, pmos, nmos = BENCHES[kit]
    values = dict(vdd=vdd, input_n=0.5 * vdd, rout_n=7e6, input_p=0.6 * vdd, rout_p=10e6,
                  load_sg=0.55 * vdd, load_gs=0.37 * vdd, notch_depth=0.0, notch_at=0.5, notch_width=0.01,
                  mm_w=1, mm_l=1, mm_fingers=1)
    values.update(overrides)
    standins = STANDINS.read_text().replace("KIT_PMOS", pmos).replace("KIT_NMOS", nmos)
    params = "".join(f".param {name}={value!r}\n" for name, value in values.items())
    title, body = bench.read_text().split("\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(f"{title}\n{params}{standins}{body}")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    figures = {}
    for name, text in re.findall(r"^([a-z0-9_]+) = (\S+)$", log, re.M):
        figures[name] = float(text)
    return figures, log, values


def current(voltage, input_v, rout, amps=CURRENT):
    return amps + (voltage - input_v) / rout


def expected_compliance(reference, input_v, rout, amps=CURRENT, loss=None):
    """The lowest point of the bench's 2 mV grid from which the band holds up to the reference."""
    held = current(reference, input_v, rout, amps)
    loss = loss or (lambda v: held - current(v, input_v, rout, amps))
    low = max(reference - DEPTH, 0.0)
    # walk down the grid exactly as the bench's two sweeps do
    points = [low + FINE * step for step in range(int(round((reference - low) / FINE)) + 1)]
    points = [point for point in points if point <= reference + 1e-12]
    best = None
    for point in reversed(points):
        if loss(point) > BAND * held:
            break
        best = point
    return best


class Bench(unittest.TestCase):
    def check_kit(self, kit):
        figures, log, p = run(kit)
        vdd = p["vdd"]
        load_n, load_p = vdd - p["load_sg"], vdd - p["load_gs"]
        self.assertAlmostEqual(figures["n1x1_ratio_err_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["p1x1_ratio_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["n1x1_in_v"], p["input_n"], places=6)
        self.assertAlmostEqual(figures["p1x1_in_v"], p["input_p"], places=6)
        self.assertAlmostEqual(figures["n1x1_load_v"], load_n, places=6)
        self.assertAlmostEqual(figures["p1x1_load_v"], load_p, places=6)
        diode_n = 100 * abs(load_n - p["input_n"]) / (p["rout_n"] * CURRENT)
        self.assertAlmostEqual(figures["n1x1_diode_err_pct"], diode_n, places=4)
        self.assertAlmostEqual(figures["n1x1_rout_mohm"], p["rout_n"] / 1e6, places=4)
        self.assertAlmostEqual(figures["p1x1_rout_mohm"], p["rout_p"] / 1e6, places=4)
        for name, reference, input_v, rout, amps in [
            ("n1x1", load_n, p["input_n"], p["rout_n"], 20e-6),
            ("n1x1_30", load_n, p["input_n"], p["rout_n"], 30e-6),
            ("p1x1", load_p, p["input_p"], p["rout_p"], 20e-6),
        ]:
            expected = expected_compliance(reference, input_v, rout, amps)
            self.assertAlmostEqual(figures[f"{name}_compliance_v"], expected, places=6, msg=name)
        self.assertAlmostEqual(figures["n1x1_margin_mv"], 1e3 * (load_n - figures["n1x1_30_compliance_v"]), places=3)

    def test_sky130(self):
        self.check_kit("sky130")

    def test_sg13g2(self):
        self.check_kit("sg13g2")

    def test_band_edge_on_both_sides(self):
        # rout that puts the 0.1 % loss exactly on a grid point, then 0.1 % either side of it
        vdd, load_sg, input_n = 1.8, 1.1, 0.8
        reference = vdd - load_sg
        point = 0.562
        edge = ((reference - point) + BAND * (input_n - reference)) / (BAND * CURRENT)
        inside, _, _ = run("sky130", rout_n=edge * 1.001, input_n=input_n, load_sg=load_sg)
        outside, _, _ = run("sky130", rout_n=edge * 0.999, input_n=input_n, load_sg=load_sg)
        self.assertAlmostEqual(inside["n1x1_compliance_v"], point, places=6)
        self.assertAlmostEqual(outside["n1x1_compliance_v"], point + FINE, places=6)

    def test_notch_holds_the_compliance_above_it(self):
        # a dip of 0.3 % around 0.62 V on an almost flat output, below which the current is
        # back within the band down to the end of the sweep
        depth, at, width = 3e-3, 0.62, 0.012
        figures, _, p = run("sky130", rout_n=1e10, notch_depth=depth, notch_at=at, notch_width=width)
        reference, input_n, rout = p["vdd"] - p["load_sg"], p["input_n"], p["rout_n"]
        held = current(reference, input_n, rout)

        def loss(voltage):
            return held - current(voltage, input_n, rout) + CURRENT * depth * math.exp(-((voltage - at) / width) ** 2)

        expected = expected_compliance(reference, input_n, rout, loss=loss)
        self.assertGreater(expected, at)
        self.assertLess(loss(reference - DEPTH), BAND * held)
        self.assertAlmostEqual(figures["n1x1_compliance_v"], expected, places=6)

    def test_no_compliance_within_the_sweep_prints_no_figure(self):
        figures, log, _ = run("sky130", rout_n=1e12)
        self.assertNotIn("n1x1_compliance_v", figures)
        self.assertNotIn("n1x1_margin_mv", figures)
        self.assertIn("no compliance for n1x1", log)
        self.assertIn("p1x1_compliance_v", figures)


if __name__ == "__main__":
    unittest.main()
