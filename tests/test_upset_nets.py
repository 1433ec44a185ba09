"""Register nets behind the phase generator's outputs, which the testbench forces to upset its state."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "flow" / "upset_nets.py"


class UpsetNets(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def defines(self, text):
        """(exit status, {macro: value}, stderr) of the script on a netlist."""
        netlist, output = self.folder / "netlist.v", self.folder / "upset_nets.svh"
        netlist.write_text(text)
        output.unlink(missing_ok=True)
        done = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--output", str(output)],
                              capture_output=True, text=True)
        found = {}
        if output.is_file():
            for line in output.read_text().splitlines():
                _, macro, value = line.split(" ", 2)
                found[macro] = value
        return done.returncode, found, done.stderr

    def routed(self):
        return (CASES / "6_final.v").read_text()

    def test_routed_netlist(self):
        code, found, error = self.defines(self.routed())
        self.assertEqual(code, 0, error)
        self.assertEqual(found, {"UPSET_ROT": "{dut.net12, dut.net11, dut.net10, dut.net9}",
                                 "UPSET_PA": "dut.net6", "UPSET_PB": "dut.net7"})

    def test_register_on_the_port(self):
        # A netlist without output buffers, as flow/synth.tcl writes it
        text = self.routed().replace(" sky130_fd_sc_hd__buf_1 output7 (.A(net6),\n    .X(PA));\n", "")
        text = text.replace("\\PA$_DFF_PN0_  (.D(_00_),\n    .Q(net6),", "\\PA$_DFF_PN0_  (.D(_00_),\n    .Q(PA),")
        code, found, error = self.defines(text)
        self.assertEqual(code, 0, error)
        self.assertEqual(found["UPSET_PA"], "dut.PA")

    def test_buffer_chain_and_escaped_names(self):
        text = self.routed().replace(" sky130_fd_sc_hd__buf_1 output8 (.A(net7),",
                                     " sky130_fd_sc_hd__dlygate4sd3_1 hold30 (.A(\\pb_state ),\n    .X(net30));\n"
                                     " sky130_fd_sc_hd__buf_1 output8 (.A(net30),")
        text = text.replace(".Q(net7),", ".Q(\\pb_state ),").replace(" wire net7;", " wire \\pb_state ;\n wire net30;")
        code, found, error = self.defines(text)
        self.assertEqual(code, 0, error)
        self.assertEqual(found["UPSET_PB"], "dut.\\pb_state ")
        self.assertEqual(found["UPSET_PA"], "dut.net6")

    def test_output_behind_logic_fails(self):
        text = self.routed().replace("sky130_fd_sc_hd__buf_1 output11 (.A(net10),", "sky130_fd_sc_hd__inv_1 output11 (.A(net10),")
        text = text.replace(".X(ROT[1]));", ".Y(ROT[1]));")
        code, found, error = self.defines(text)
        self.assertNotEqual(code, 0)
        self.assertEqual(found, {})
        self.assertIn("ROT[1]", error)

    def test_two_drivers_fail(self):
        text = self.routed().replace(" sky130_fd_sc_hd__buf_1 output9 (.A(net8),",
                                     " sky130_fd_sc_hd__buf_1 extra (.A(net6),\n    .X(PB));\n sky130_fd_sc_hd__buf_1 output9 (.A(net8),")
        code, found, error = self.defines(text)
        self.assertNotEqual(code, 0)
        self.assertIn("2 drivers", error)

    def test_missing_or_garbled_netlist_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT), str(self.folder / "none.v"), "--output", str(self.folder / "out.svh")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse((self.folder / "out.svh").exists())
        for text in (self.routed().replace("endmodule", ""), self.routed().replace(".A(net12),\n    .X(ROT[3]));", ".A(net12)\n    X(ROT[3]));")):
            code, found, _ = self.defines(text)
            self.assertNotEqual(code, 0)
            self.assertEqual(found, {})


if __name__ == "__main__":
    unittest.main()
