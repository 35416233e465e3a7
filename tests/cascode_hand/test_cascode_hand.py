# Cascode mirror hand calculation: netlist and output readers, droop and rounding

import importlib.util
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from io import StringIO
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("cascode_hand", ROOT / "scripts" / "cascode_hand.py")
hand = importlib.util.module_from_spec(SPEC)
sys.modules["cascode_hand"] = hand
SPEC.loader.exec_module(hand)

SKY130 = hand.KITS["sky130"]
SG13G2 = hand.KITS["sg13g2"]

NMOS_CELL = """\
* cascode_mirror_n1x1 (written by lazymirror)
.subckt cascode_mirror_n1x1 iin iout vss
xm1 iout iin mid_out vss sky130_fd_pr__nfet_01v8 w=123.04 l=1 nf=16
xm2 mid_out iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
xm3 iin iin mid_in vss sky130_fd_pr__nfet_01v8 w=123.04 l=1 nf=16
xm4 mid_in iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
xd1 mid_in vss mid_in vss sky130_fd_pr__nfet_01v8 w=30.76 l=1 nf=4
xd2 mid_out vss mid_out vss sky130_fd_pr__nfet_01v8 w=15.38 l=1 nf=2
.ends cascode_mirror_n1x1
"""

PMOS_CELL = """\
.subckt cascode_mirror_p1x1 iin iout vdd
xm1 iout iin mid_out vdd sg13_lv_pmos w=300.4u l=1u ng=16
xm2 mid_out iin vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xm3 iin iin mid_in vdd sg13_lv_pmos w=300.4u l=1u ng=16
xm4 mid_in iin vdd vdd sg13_lv_pmos w=8u l=1u ng=4
.ends cascode_mirror_p1x1
"""


class Netlist(unittest.TestCase):
    def test_reads_both_kits(self):
        lower, upper = hand.read_cell(NMOS_CELL, "cascode_mirror_n1x1", "vss", SKY130)
        self.assertEqual((lower.w, lower.l, lower.fingers), (4.0, 1.0, 4))
        self.assertEqual((upper.w, upper.fingers), (123.04, 16))
        self.assertAlmostEqual(lower.finger_w, 1.0)
        lower, upper = hand.read_cell(PMOS_CELL, "cascode_mirror_p1x1", "vdd", SG13G2)
        self.assertEqual((lower.w, upper.w, upper.fingers), (8.0, 300.4, 16))

    def test_fails_on_broken_netlists(self):
        for changed in [
            NMOS_CELL.replace("xm4 mid_in", "* xm4 mid_in"),
            NMOS_CELL.replace("w=4 l=1 nf=4\nxd1", "w=4x l=1 nf=4\nxd1"),
            NMOS_CELL.replace("xm2 mid_out iin vss vss", "xm2 mid_in iin vss vss"),
            NMOS_CELL.replace("xm3 iin iin mid_in vss sky130_fd_pr__nfet_01v8 w=123.04", "xm3 iin iin mid_in vss sky130_fd_pr__nfet_01v8 w=123.05"),
            NMOS_CELL.replace("l=1 nf=16\nxm2", "l=1\nxm2"),
            NMOS_CELL.replace("iin iout vss\n", "iout iin vss\n"),
            NMOS_CELL.replace("xm2 mid_out iin vss vss sky130_fd_pr__nfet_01v8", "xm2 mid_out iin vss vss sky130_fd_pr__nfet_01v8_lvt"),
            NMOS_CELL + NMOS_CELL,
            "",
        ]:
            self.assertNotEqual(changed, NMOS_CELL)
            with self.assertRaises(hand.HandError, msg=changed):
                hand.read_cell(changed, "cascode_mirror_n1x1", "vss", SKY130)
        # SG13G2 lengths carry their unit, and a bare number there is metres
        with self.assertRaises(hand.HandError):
            hand.read_cell(PMOS_CELL.replace("w=8u l=1u ng=4\nxm3", "w=8 l=1u ng=4\nxm3"), "cascode_mirror_p1x1", "vdd", SG13G2)
        with self.assertRaises(hand.HandError):
            hand.read_cell(PMOS_CELL, "cascode_mirror_p1x1", "vss", SG13G2)

    def test_delta_from_widths(self):
        lower = hand.Device("n", 4.0, 1.0, 4)
        for delta in (0.13, 0.22, 1.6):
            upper = hand.Device("n", 4.0 * ((1 + delta) / delta) ** 2, 1.0, 16)
            self.assertAlmostEqual(hand.delta_of(lower, upper), delta)
        with self.assertRaises(hand.HandError):
            hand.delta_of(lower, hand.Device("n", 4.0, 1.0, 16))


class Readers(unittest.TestCase):
    DECK = "let n1x1_rout_low = 0.8\nlet n1x1_rout_high = 1.0\nlet p1x1_rout_low = 1.1\nlet p1x1_rout_high = 1.3\n"

    def test_windows(self):
        self.assertEqual(hand.read_windows(self.DECK), {"n": (0.8, 1.0), "p": (1.1, 1.3)})
        with self.assertRaises(hand.HandError):
            hand.read_windows(self.DECK.replace("p1x1_rout_high", "p1x1_rout_top"))
        with self.assertRaises(hand.HandError):
            hand.read_windows(self.DECK.replace("= 1.0", "= 0.8"))

    def test_loads(self):
        deck = ("xload_n1x1 n1x1_load n1x1_load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8\n"
                "xload_p1x1 p1x1_load p1x1_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4\n")
        self.assertEqual(hand.read_loads(deck, SKY130), {"n": "w=40 l=1 nf=8", "p": "w=4 l=1 nf=4"})
        for broken in [deck.replace("pfet", "nfet"), deck + deck.splitlines()[0] + "\n", deck.replace("xload_p1x1", "* xload_p1x1")]:
            with self.assertRaises(hand.HandError):
                hand.read_loads(broken, SKY130)

    def test_values(self):
        log = "Circuit: x\nload_n20_v = 7.011e-01\nv(vdd) = 1.8\nn_ref_iout = 2.0e-05\n"
        self.assertEqual(hand.read_values(log), {"load_n20_v": 0.7011, "n_ref_iout": 2e-5})
        for broken in [log + "n_ref_iout = 2.0e-05\n", log + "gm = 1.0e-0x4\n", log + "gds = nan\n"]:
            with self.assertRaises(hand.HandError):
                hand.read_values(broken)
        with self.assertRaises(hand.HandError):
            hand.value(hand.read_values(log), "load_n30_v")

    def test_sweep(self):
        row = "-0.1 0.9 2e-05 4e-04 5e-05 3e-06 2.7e-05\n"
        rows = hand.read_sweep(row * 3, "n_ref")
        self.assertEqual(rows[0], (0.9, 2e-05, 4e-04, 5e-05, 3e-06, 2.7e-05))
        for broken in [row * 2, row * 2 + "-0.1 0.9 2e-05 4e-04 5e-05 3e-06\n", row * 2 + row.replace("0.9", "x")]:
            with self.assertRaises(hand.HandError):
                hand.read_sweep(broken, "n_ref")

    def test_corners(self):
        text = '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        self.assertEqual(hand.read_corners(text), [hand.Corner("typical", "tt", 1.8, 27.0)])
        with self.assertRaises(hand.HandError):
            hand.read_corners('kind = "analog"\n')


    def test_written_limits(self):
        text = '[[spec]]\nname = "cn_rout"\nfigure = "cascode.n1x1_rout_mohm"\nmin = 6\n'
        rows = {"cn_rout": ("min", 6.0, "")}
        self.assertEqual(hand.written_limits(text, rows), {"cn_rout": "min 6"})
        with self.assertRaises(hand.HandError):
            hand.written_limits(text, {"cn_margin": ("min", 50.0, "")})
        with self.assertRaises(hand.HandError):
            hand.written_limits(text.replace("min = 6", "unit = \"MOhm\""), rows)


class Formulas(unittest.TestCase):
    def test_cascode_rout(self):
        # r1 = r2 = 100 k, (gm1 + gmb1) r1 r2 = 5 M
        self.assertAlmostEqual(hand.cascode_rout(4e-4, 1e-4, 1e-5, 1e-5), 5.2e6)
        with self.assertRaises(hand.HandError):
            hand.cascode_rout(4e-4, 1e-4, 0.0, 1e-5)

    def test_compliance_of_a_straight_droop(self):
        # 10 MOhm everywhere: 0.1 % of 20 uA is lost 0.2 V below the reference
        points = [(0.30 + 0.01 * step, 1e-7) for step in range(61)]
        droop = hand.Droop(list(reversed(points)))
        self.assertAlmostEqual(droop.loss(0.8, 0.6), 2e-8)
        self.assertAlmostEqual(droop.compliance(0.8, 20e-6), 0.6, places=6)
        # a sweep that ends 0.19 V below the reference never leaves the band
        with self.assertRaises(hand.HandError):
            hand.Droop([p for p in points if p[0] >= 0.61 - 1e-9]).compliance(0.8, 20e-6)
        with self.assertRaises(hand.HandError):
            droop.loss(0.95, 0.5)

    def test_compliance_follows_the_falling_resistance(self):
        # the conductance doubles below 0.7 V, so the band is left 0.15 V down, not 0.2 V
        points = [(0.30 + 0.01 * step, 2e-7 if step < 40 else 1e-7) for step in range(61)]
        reach = hand.Droop(points).compliance(0.8, 20e-6)
        self.assertTrue(0.64 < reach < 0.66, reach)

    def test_droop_refuses_bad_points(self):
        for points in ([(0.5, 1e-7)], [(0.5, 1e-7), (0.5, 2e-7)], [(0.5, 1e-7), (0.6, 0.0)], [(0.5, 1e-7), (0.6, math.nan)]):
            with self.assertRaises(hand.HandError):
                hand.Droop(points)

    def test_rounding(self):
        self.assertAlmostEqual(hand.round_up(9.803), 9.9)
        self.assertAlmostEqual(hand.round_up(9.8), 9.8)
        self.assertAlmostEqual(hand.round_up(0.7201), 0.73)
        self.assertAlmostEqual(hand.round_down(7.62 * 0.8), 6.0)
        self.assertAlmostEqual(hand.round_down(12.51 * 0.8), 10.0)
        self.assertAlmostEqual(hand.round_up_to(0.6761, 0.01), 0.68)
        self.assertAlmostEqual(hand.round_up_to(0.68, 0.01), 0.68)
        for rounding in (hand.round_up, hand.round_down):
            with self.assertRaises(hand.HandError):
                rounding(0.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(hand.worst({"slow_hot": 1.0, "fast_cold": 2.0}, max), ("fast_cold", 2.0))
        self.assertEqual(hand.worst({"fast_cold": 2.0, "slow_hot": 1.0}, max), ("fast_cold", 2.0))
        self.assertEqual(hand.worst({"slow_hot": 1.0, "fast_cold": 2.0}, min), ("slow_hot", 1.0))
        self.assertEqual(hand.worst({"fast_cold": 2.0, "slow_hot": 1.0}, min), ("slow_hot", 1.0))
        with self.assertRaises(hand.HandError):
            hand.worst({}, max)

    def test_sigma(self):
        # gm/I 10 /V, 2 mV per finger, 4 fingers: 1 mV per device, 1 % each, sqrt(2) % for the pair
        self.assertAlmostEqual(hand.predicted_sigma_pct(10.0, (2e-3, 0.0), 4), math.sqrt(2))
        self.assertAlmostEqual(hand.predicted_sigma_pct(0.0, (0.0, 0.02), 4), math.sqrt(2))


class Mismatch(unittest.TestCase):
    GLOBAL = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n"
    FETS = (".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n"
            "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}\n"
            ".ends sky130_fd_pr__nfet_01v8\n")
    IHP = (".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
           ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dl_mm      = 2e-9\n")

    def test_sky130(self):
        nfet = hand.sky130_mismatch(self.GLOBAL, self.FETS, "sky130_fd_pr__nfet_01v8")
        vth, current = nfet.finger(1.0, 1.0)
        self.assertAlmostEqual(vth, 3.356e-3 * 1.056 * 1.21 * 1.055)
        self.assertEqual(current, 0.0)
        pfet = hand.sky130_mismatch(self.GLOBAL, self.FETS, "sky130_fd_pr__pfet_01v8")
        self.assertAlmostEqual(pfet.finger(2.0, 1.0)[0], 5.856e-3 / math.sqrt(2))
        with self.assertRaises(hand.HandError):
            hand.sky130_mismatch(self.GLOBAL, self.FETS.replace("swx_vth*", "swx_vth*2*"), "sky130_fd_pr__nfet_01v8")
        with self.assertRaises(hand.HandError):
            hand.sky130_mismatch(self.GLOBAL + self.GLOBAL.replace("3.356", "3.4"), self.FETS, "sky130_fd_pr__nfet_01v8")

    def test_sg13g2(self):
        vth, current = hand.sg13g2_mismatch(self.IHP, "sg13_lv_nmos").finger(1.0, 1.0)
        self.assertAlmostEqual(vth, 3.9e-3)
        self.assertAlmostEqual(current, math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2))
        with self.assertRaises(hand.HandError):
            hand.sg13g2_mismatch(self.IHP.replace("factuo_mm", "factuo"), "sg13_lv_nmos")


class Run(unittest.TestCase):
    def test_missing_views_fail(self):
        with tempfile.TemporaryDirectory() as folder, redirect_stderr(StringIO()) as errors, \
                mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            status = hand.main(["--kit", "sky130", "--build", folder])
        self.assertEqual(status, 2)
        self.assertIn("cannot read", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
