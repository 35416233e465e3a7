# Own SG13G2 LU.b and wide-metal measurements on small drawn cases

import math
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "ihp_rules.py"
CASES = ROOT / "tests" / "cases" / "ihp_rules"


def draw(layout, cell, case):
    """Rectangles of a case file, one 'layer/datatype x0 y0 x1 y1' in um a line."""
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        layer, datatype = (int(number) for number in words[0].split("/"))
        x0, y0, x1, y1 = (round(float(number) / layout.dbu) for number in words[1:])
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))


class IhpRules(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def save(self, layout, name):
        path = self.folder / f"{name}.gds"
        layout.write(str(path))
        return path

    def gds(self, case):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, layout.create_cell(case), case)
        return self.save(layout, case)

    def run_script(self, *paths, env=None):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                              capture_output=True, text=True, env=env, timeout=300)

    def measure(self, case, rule):
        """Margin in um and the script's line for one rule of one case."""
        result = self.run_script(self.gds(case))
        match = re.search(rf"^{case} {rule}_margin_um = (-?\d+\.\d{{3}}) (.*)$", result.stdout, re.M)
        self.assertIsNotNone(match, result.stdout + result.stderr)
        margin = float(match.group(1))
        self.assertEqual(result.returncode, 1 if margin < 0 else 0, result.stdout + result.stderr)
        return margin, match.group(2)

    def assertMargin(self, case, rule, expected):
        margin, _ = self.measure(case, rule)
        self.assertAlmostEqual(margin, expected, places=3)

    def assertNotApplicable(self, case, rule):
        result = self.run_script(self.gds(case))
        self.assertIn(f"{case} {rule} not applicable:", result.stdout)
        self.assertNotIn(f"{rule}_margin_um", result.stdout)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def assertUnmeasurable(self, result):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertNotIn("worst lu_b_margin_um", result.stdout)
        self.assertNotIn("worst wide_metal_margin_um", result.stdout)

    # LU.b limit

    def test_lu_b_tie_at_19p9_um_passes(self):
        self.assertMargin("lu_b_tie_19p9", "lu_b", 0.100)

    def test_lu_b_tie_at_20p1_um_fails(self):
        self.assertMargin("lu_b_tie_20p1", "lu_b", -0.100)

    def test_lu_b_exactly_20_um_on_a_diagonal_passes(self):
        self.assertMargin("lu_b_tie_20_diagonal", "lu_b", 0.000)

    def test_lu_b_diagonal_tie_matches_hand_calculation(self):
        # farthest N+ corner (0, 0) to the tie corner (10, 15)
        margin, note = self.measure("lu_b_tie_diagonal", "lu_b")
        self.assertAlmostEqual(margin, round(20 - math.sqrt(10**2 + 15**2), 3), places=3)
        self.assertAlmostEqual(margin, 1.972, places=3)
        self.assertIn("near (0.000, 0.000) um", note)

    def test_lu_b_worst_of_two_violations_in_either_order(self):
        for case in ("lu_b_two_violations", "lu_b_two_violations_reversed"):
            with self.subTest(case=case):
                margin, note = self.measure(case, "lu_b")
                self.assertAlmostEqual(margin, -5.000, places=3)
                self.assertIn("-25.000) um", note)

    def test_lu_b_pmos_in_its_nwell_is_not_applicable(self):
        self.assertNotApplicable("lu_b_pmos", "lu_b")

    def test_lu_b_without_substrate_tie_fails(self):
        result = self.run_script(self.gds("lu_b_no_tie"))
        self.assertIn("lu_b_no_tie lu_b fails:", result.stdout)
        self.assertIn("worst lu_b fails:", result.stdout)
        self.assertEqual(result.returncode, 1)

    def test_worst_over_files_names_its_cell(self):
        near, far = self.gds("lu_b_tie_19p9"), self.gds("lu_b_tie_20p1")
        for paths in ((near, far), (far, near)):
            with self.subTest(first=paths[0].stem):
                result = self.run_script(*paths)
                self.assertIn("worst lu_b_margin_um = -0.100 (lu_b_tie_20p1)", result.stdout)
                self.assertEqual(result.returncode, 1)

    # Wide-metal spacing at and 5 nm under each value

    def test_metal1_gap_5_nm_under_0p22_fails(self):
        self.assertMargin("m1e_gap_0p215", "wide_metal", -0.005)

    def test_metal1_gap_of_0p22_passes(self):
        self.assertMargin("m1e_gap_0p22", "wide_metal", 0.000)

    def test_metal1_gap_of_0p25_matches_hand_calculation(self):
        margin, note = self.measure("m1e_gap_0p25", "wide_metal")
        self.assertAlmostEqual(margin, 0.25 - 0.22, places=3)
        self.assertAlmostEqual(margin, 0.030, places=3)
        self.assertIn("M1.e on Metal1", note)

    def test_metal2_gap_5_nm_under_0p24_fails(self):
        self.assertMargin("m2e_gap_0p235", "wide_metal", -0.005)

    def test_metal2_gap_of_0p24_passes(self):
        self.assertMargin("m2e_gap_0p24", "wide_metal", 0.000)

    def test_metal4_gap_5_nm_under_0p24_fails(self):
        self.assertMargin("m4e_gap_0p235", "wide_metal", -0.005)

    def test_metal4_gap_of_0p24_passes(self):
        self.assertMargin("m4e_gap_0p24", "wide_metal", 0.000)

    def test_metal1_plate_gap_5_nm_under_0p6_fails(self):
        margin, note = self.measure("m1f_gap_0p595", "wide_metal")
        self.assertAlmostEqual(margin, -0.005, places=3)
        self.assertIn("M1.f", note)

    def test_metal1_plate_gap_of_0p6_passes(self):
        self.assertMargin("m1f_gap_0p6", "wide_metal", 0.000)

    def test_metal2_plate_gap_5_nm_under_0p6_fails(self):
        margin, note = self.measure("m2f_gap_0p595", "wide_metal")
        self.assertAlmostEqual(margin, -0.005, places=3)
        self.assertIn("Mn.f", note)

    def test_metal2_plate_gap_of_0p6_passes(self):
        self.assertMargin("m2f_gap_0p6", "wide_metal", 0.000)

    def test_topmetal2_gap_5_nm_under_5_fails(self):
        self.assertMargin("tm2_gap_4p995", "wide_metal", -0.005)

    def test_topmetal2_gap_of_5_passes(self):
        self.assertMargin("tm2_gap_5", "wide_metal", 0.000)

    # Runs must be above each length

    def test_run_of_exactly_1_um_is_not_above_it(self):
        self.assertNotApplicable("m1e_run_1", "wide_metal")

    def test_run_of_1p005_um_applies_m1e(self):
        self.assertMargin("m1e_run_1p005", "wide_metal", -0.005)

    def test_run_of_exactly_10_um_leaves_only_mn_e(self):
        self.assertMargin("m2f_run_10", "wide_metal", 0.595 - 0.24)

    def test_run_of_10p005_um_applies_mn_f(self):
        self.assertMargin("m2f_run_10p005", "wide_metal", -0.005)

    def test_run_of_exactly_50_um_is_not_above_it(self):
        self.assertNotApplicable("tm2_run_50", "wide_metal")

    def test_run_of_50p005_um_applies_tm2_br(self):
        self.assertMargin("tm2_run_50p005", "wide_metal", -0.005)

    # Lines must be wider than each width

    def test_metal1_line_of_exactly_0p3_um_is_not_wide(self):
        self.assertNotApplicable("m1e_width_0p3", "wide_metal")

    def test_metal1_line_of_0p305_um_is_wide(self):
        self.assertMargin("m1e_width_0p305", "wide_metal", -0.005)

    def test_metal2_line_of_exactly_0p39_um_is_not_wide(self):
        self.assertNotApplicable("m2e_width_0p39", "wide_metal")

    def test_metal2_line_of_0p395_um_is_wide(self):
        self.assertMargin("m2e_width_0p395", "wide_metal", -0.005)

    def test_metal1_plate_of_exactly_10_um_leaves_only_m1e(self):
        self.assertMargin("m1f_width_10", "wide_metal", 0.595 - 0.22)

    def test_metal1_plate_of_10p005_um_applies_m1f(self):
        self.assertMargin("m1f_width_10p005", "wide_metal", -0.005)

    def test_topmetal2_line_of_exactly_5_um_is_not_wide(self):
        self.assertNotApplicable("tm2_width_5", "wide_metal")

    def test_topmetal2_line_of_5p005_um_is_wide(self):
        self.assertMargin("tm2_width_5p005", "wide_metal", -0.005)

    def test_wide_metal_worst_of_two_violations_in_either_order(self):
        for case in ("wide_two_violations", "wide_two_violations_reversed"):
            with self.subTest(case=case):
                margin, note = self.measure(case, "wide_metal")
                self.assertAlmostEqual(margin, -0.040, places=3)
                self.assertIn("at (21.000, 0.600) um", note)

    # Reading

    def test_shapes_of_placed_subcells_are_measured(self):
        layout = db.Layout()
        layout.dbu = 0.001
        child = layout.create_cell("child")
        draw(layout, child, "m1e_gap_0p25")
        top = layout.create_cell("placed")
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(100000, 0)))
        result = self.run_script(self.save(layout, "placed"))
        self.assertIn("placed wide_metal_margin_um = 0.030", result.stdout)
        self.assertIn("at (101.000, 0.625) um", result.stdout)

    def test_5_nm_database_unit_is_scaled(self):
        layout = db.Layout()
        layout.dbu = 0.005
        draw(layout, layout.create_cell("coarse"), "m1e_gap_0p215")
        result = self.run_script(self.save(layout, "coarse"))
        self.assertIn("coarse wide_metal_margin_um = -0.005", result.stdout)
        self.assertEqual(result.returncode, 1)

    # Layouts that cannot be measured

    def test_no_argument_exits_2(self):
        self.assertUnmeasurable(self.run_script())

    def test_missing_gds_exits_2(self):
        self.assertUnmeasurable(self.run_script(self.gds("lu_b_tie_19p9"), self.folder / "missing.gds"))

    def test_random_bytes_exit_2(self):
        path = self.folder / "random.gds"
        path.write_bytes(random.Random(1).randbytes(4096))
        self.assertUnmeasurable(self.run_script(path))

    def test_truncated_gds_exits_2(self):
        path = self.gds("lu_b_tie_19p9")
        path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
        self.assertUnmeasurable(self.run_script(path))

    def test_two_top_cells_exit_2(self):
        layout = db.Layout()
        for name in ("first", "second"):
            draw(layout, layout.create_cell(name), "m1e_gap_0p25")
        self.assertUnmeasurable(self.run_script(self.save(layout, "two_tops")))

    def test_no_top_cell_exits_2(self):
        self.assertUnmeasurable(self.run_script(self.save(db.Layout(), "empty")))

    def test_non_manhattan_metal_exits_2(self):
        layout = db.Layout()
        cell = layout.create_cell("slanted")
        cell.shapes(layout.layer(8, 0)).insert(db.Polygon([db.Point(0, 0), db.Point(1000, 1000), db.Point(2000, 0)]))
        self.assertUnmeasurable(self.run_script(self.save(layout, "slanted")))

    def test_missing_kit_exits_2(self):
        env = dict(os.environ, PDK_ROOT=str(self.folder / "nokit"))
        self.assertUnmeasurable(self.run_script(self.gds("m1e_gap_0p25"), env=env))


if __name__ == "__main__":
    unittest.main()
