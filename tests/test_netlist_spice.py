import copy
import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import netlist_spice  # noqa: E402

DESIGN = json.loads((CASES / "netlist_small.json").read_text())
LIBRARY = netlist_spice.subckt_pins((CASES / "cells_small.spice").read_text())


class Library(unittest.TestCase):
    def test_pins_across_continuation(self):
        self.assertEqual(LIBRARY, {"inv": ["Y", "A", "VDD", "VSS"], "dff": ["Q", "QN", "CLK", "D", "VDD", "VSS"]})


class Netlist(unittest.TestCase):
    def test_known_netlist(self):
        text = netlist_spice.to_spice(DESIGN, LIBRARY, "top", "small case", loads=["clk"])
        self.assertEqual(text.splitlines(), [
            "* small case",
            ".subckt top vddd vss clk a y",
            "xu1 inner_0_ a vddd vss inv",
            "xu2 y open_u2_QN clk inner_0_ vddd vss dff",
            ".ends top",
            "",
            ".subckt top_clk_load vddd vss clk",
            "xu2 open_u2_Q open_u2_QN clk vss vddd vss dff",
            ".ends top_clk_load",
        ])

    def test_port_order(self):
        text = netlist_spice.to_spice(DESIGN, LIBRARY, "top", "small case", order=["y", "clk", "a"])
        self.assertIn(".subckt top vddd vss y clk a", text)
        with self.assertRaises(ValueError):
            netlist_spice.to_spice(DESIGN, LIBRARY, "top", "small case", order=["clk", "a"])

    def test_missing_cell_fails(self):
        library = {"inv": LIBRARY["inv"]}
        with self.assertRaises(ValueError):
            netlist_spice.to_spice(DESIGN, library, "top", "small case")

    def test_open_input_fails(self):
        design = copy.deepcopy(DESIGN)
        del design["modules"]["top"]["cells"]["u2"]["connections"]["D"]
        with self.assertRaises(ValueError):
            netlist_spice.to_spice(design, LIBRARY, "top", "small case")

    def test_constant_pin_fails(self):
        design = copy.deepcopy(DESIGN)
        design["modules"]["top"]["cells"]["u1"]["connections"]["A"] = ["1"]
        with self.assertRaises(ValueError):
            netlist_spice.to_spice(design, LIBRARY, "top", "small case")

    def test_load_without_cells_fails(self):
        with self.assertRaises(ValueError):
            netlist_spice.to_spice(DESIGN, LIBRARY, "top", "small case", loads=["y"])

    def test_missing_module_fails(self):
        with self.assertRaises(ValueError):
            netlist_spice.to_spice(DESIGN, LIBRARY, "tick_ctrl", "small case")


class CommandLine(unittest.TestCase):
    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as work:
            output = Path(work) / "out.spice"
            code = netlist_spice.main([str(CASES / "cells_small.spice"), str(CASES / "cells_small.spice"), "-o", str(output)])
            self.assertEqual(code, 1)
            self.assertFalse(output.exists())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as work:
            code = netlist_spice.main([str(CASES / "no_such.json"), str(CASES / "cells_small.spice"), "-o", str(Path(work) / "out.spice")])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
