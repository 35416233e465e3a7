# Kit KLayout LVS target on edited copies of a built SG13G2 cell

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "lvs_klayout.py"
CASES = ROOT / "tests" / "cases" / "lvs_klayout"
BUILT = ROOT / "build" / "sg13g2"
CELL = "simple_mirror_n1x1"

sys.path.insert(0, str(SCRIPT.parent))
import lvs_klayout  # noqa: E402


def edited(netlist, case, cell=CELL):
    """Netlist with the case's '-' line replaced by its '+' lines."""
    removed, added = [], []
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        if line.startswith("- "):
            removed.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    lines = netlist.splitlines()
    # A case that no longer finds its line must not pass as an unedited copy.
    if len(removed) != 1 or lines.count(removed[0]) != 1:
        raise AssertionError(f"case {case} does not name exactly one line of the built {cell} netlist")
    index = lines.index(removed[0])
    return "\n".join(lines[:index] + added + lines[index + 1:]) + "\n"


class BuiltCell(unittest.TestCase):
    """A scratch folder of cells for each test, next to a built cell that must exist."""

    cell = CELL

    @classmethod
    def setUpClass(cls):
        for suffix in ("gds", "spice"):
            if not (BUILT / f"{cls.cell}.{suffix}").is_file():
                raise AssertionError(f"no built {cls.cell}.{suffix} in build/sg13g2, run make views first")

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.cells = self.folder / "cells"
        self.cells.mkdir()


class LvsKlayout(BuiltCell):

    def copy(self, case=None, gds=True, netlist=True):
        if gds:
            shutil.copy(BUILT / f"{CELL}.gds", self.cells)
        if netlist:
            text = (BUILT / f"{CELL}.spice").read_text()
            (self.cells / f"{CELL}.spice").write_text(edited(text, case) if case else text)

    def run_script(self, env=None, options=()):
        return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(self.folder / "runs"), *options, str(self.cells)],
                              capture_output=True, text=True, env=env, timeout=1800)

    def line(self, result, cell=CELL):
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{cell} ")]
        self.assertEqual(len(lines), 1, result.stdout + result.stderr)
        return lines[0]

    def assertMismatch(self, case, reason):
        self.copy(case)
        result = self.run_script()
        line = self.line(result)
        self.assertTrue(line.startswith(f"{CELL} mismatch: kit KLayout LVS of {CELL}.gds against {CELL}.spice"), line)
        self.assertIn(reason, line)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)

    def assertCannotRun(self, result, reason, cell=CELL):
        line = self.line(result, cell)
        self.assertTrue(line.startswith(f"{cell} error: "), line)
        self.assertIn(reason, line)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)

    # Netlists the deck compares

    def test_unedited_copy_matches(self):
        self.copy()
        result = self.run_script()
        self.assertIn(f"{CELL} match: kit KLayout LVS of {CELL}.gds against {CELL}.spice", self.line(result))
        self.assertIn("2 devices, 3 nets", self.line(result))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_device_split_in_parallel_halves_matches(self):
        self.copy("device_split")
        result = self.run_script()
        self.assertIn(f"{CELL} match:", self.line(result))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_width_5_nm_wider_fails(self):
        self.assertMismatch("width_5nm_wider",
                            "netlist device xm2 (sg13_lv_nmos D=iout G=iin S=vss B=vss W=8.005u L=1u) has no layout partner")

    def test_one_finger_fewer_fails(self):
        self.assertMismatch("fingers_one_fewer", "xm2 ng=3 in the netlist and 4 gate fingers in the layout")

    def test_missing_device_fails(self):
        self.assertMismatch("device_missing", "2 devices in the layout and 1 in the netlist")

    def test_gate_and_drain_swapped_fails(self):
        self.assertMismatch("gate_drain_swapped", "netlist device xm2 (sg13_lv_nmos D=iin G=iout S=vss B=vss W=8u L=1u) differ")

    def test_unconnected_extra_pin_fails(self):
        self.assertMismatch("pin_extra", "pins iin iout vss vdd in the netlist and iin iout vss in the layout")

    # Cells that cannot be compared

    def test_garbled_line_fails(self):
        self.copy("line_garbled")
        self.assertCannotRun(self.run_script(), "netlist line 4 is not one sg13_lv_nmos or sg13_lv_pmos")

    def test_netlist_without_gds_fails_beside_a_clean_cell(self):
        self.copy()
        shutil.copy(BUILT / f"{CELL}.spice", self.cells / "orphan.spice")
        result = self.run_script()
        self.assertIn(f"{CELL} match:", self.line(result))
        self.assertCannotRun(result, "no GDS orphan.gds", "orphan")

    def test_netlist_of_a_cell_without_layout_is_named_and_not_run(self):
        self.copy()
        shutil.copy(BUILT / f"{CELL}.spice", self.cells / "orphan.spice")
        result = self.run_script(options=("--no-layout", "orphan"))
        self.assertIn(f"{CELL} match:", self.line(result))
        self.assertEqual(self.line(result, "orphan"), "orphan not run: no layout drawn yet, netlist only")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_a_cell_listed_without_layout_that_has_one_fails(self):
        self.copy()
        self.assertCannotRun(self.run_script(options=("--no-layout", CELL)), "listed as having no layout")

    def test_gds_without_netlist_fails(self):
        self.copy(netlist=False)
        self.assertCannotRun(self.run_script(), f"no netlist {CELL}.spice")

    def test_empty_folder_fails(self):
        result = self.run_script()
        self.assertIn("lvs-klayout error: no GDS or netlist", result.stdout)
        self.assertEqual(result.returncode, 2)

    def test_missing_kit_fails(self):
        self.copy()
        env = dict(os.environ, PDK_ROOT=str(self.folder / "nokit"))
        self.assertCannotRun(self.run_script(env), "the kit's LVS deck has no run_lvs.py")

    def test_deck_without_klayout_fails(self):
        self.copy()
        empty = self.folder / "bin"
        empty.mkdir()
        env = dict(os.environ, PATH=str(empty))
        self.assertCannotRun(self.run_script(env), "the deck exited 1 (Klayout is not found")

    def test_unreadable_report_fails(self):
        pins, devices, _ = lvs_klayout.read_netlist(BUILT / f"{CELL}.spice", CELL)
        run = self.folder / "run"
        run.mkdir()
        log, report = run / f"{CELL}.log", run / f"{CELL}.lvsdb"
        match = "INFO : Congratulations! Netlists match.\n"
        mismatch = "ERROR : Netlists don't match\n"
        for log_text, report_text, reason in (
            ("LVS Total Run time 1 seconds\n", None, "no single match or mismatch line"),
            (match + mismatch, None, "no single match or mismatch line"),
            (match, None, "the deck wrote no report"),
            (match, "#%lvsdb-klayout\nJ(\n W(broken\n", "cannot read the report"),
            (match, "", "has no comparison"),
        ):
            with self.subTest(reason, report=report_text):
                log.write_text(log_text)
                report.unlink(missing_ok=True)
                if report_text is not None:
                    report.write_text(report_text)
                with self.assertRaisesRegex(lvs_klayout.Unusable, reason):
                    lvs_klayout.read_report(run, CELL, pins, devices)


class CapArrayLvsKlayout(BuiltCell):
    """The deck's MIM devices on the 1:2:4 capacitor array, whose dummies have both plates on vss."""

    cell = "cap_array_1x2x4"

    def run_case(self, case=None):
        shutil.copy(BUILT / f"{self.cell}.gds", self.cells)
        text = (BUILT / f"{self.cell}.spice").read_text()
        (self.cells / f"{self.cell}.spice").write_text(edited(text, case, self.cell) if case else text)
        result = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(self.folder / "runs"), str(self.cells)],
                                capture_output=True, text=True, timeout=1800)
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{self.cell} ")]
        self.assertEqual(len(lines), 1, result.stdout + result.stderr)
        return result, lines[0]

    def assertMismatch(self, case, reason):
        result, line = self.run_case(case)
        self.assertTrue(line.startswith(f"{self.cell} mismatch: kit KLayout LVS"), line)
        self.assertIn(reason, line)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)

    def test_unedited_copy_matches(self):
        result, line = self.run_case()
        self.assertIn(f"{self.cell} match:", line)
        self.assertIn("3 devices, 4 nets, pin vss on shorted dummies only and not compared", line)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_unit_one_step_smaller_fails(self):
        self.assertMismatch("cap_unit_smaller", "netlist device xc2_3 (CAP_CMIM mim_top=top mim_btm=b2 W=4.995u L=5u) has no layout partner")

    def test_bottom_plate_on_wrong_group_fails(self):
        self.assertMismatch("cap_bottom_wrong_group", "netlist device xc1_0 (CAP_CMIM mim_top=top mim_btm=b2 W=5u L=5u) has no layout partner")

    def test_dummy_on_a_group_fails(self):
        # the deck merges the dummy with group 0's unit, so two units meet one and the nets differ
        self.assertMismatch("cap_dummy_on_group", "layout net b0 and netlist net b0 differ")

    def test_unconnected_extra_pin_fails(self):
        self.assertMismatch("cap_pin_extra", "pins top b0 b1 b2 vdd in the netlist and b0 b1 b2 top in the layout")

    def test_garbled_capacitor_line_fails(self):
        result, line = self.run_case("cap_line_garbled")
        self.assertTrue(line.startswith(f"{self.cell} error: "), line)
        self.assertIn("is not one cap_cmim with w, l", line)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
