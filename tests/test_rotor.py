import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import records, rotor

NETLIST = """* two cells, only the rotor counts
.subckt other X0 VSSA
C9 X0 VSSA 500f
.ends other
.subckt rotor VSSA X0 X1 X2 X3 H0 H1 H2 H3
X1 cr0 VSSA sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
C0 X0 VSSA 12f
C1 X0 cr0 2e-15
C2 cr0 VSSA 0.03p
C3 X1 VSSA 9.5e-15
C4 X2 X1 1.5f
C5 X3 VSSA 40e-15
C6 cr1 VSSA 25f
C7 cr2 VSSA 7f
C8 cr3 VSSA 33f
C10 H0 VSSA 0.2p
C11 H1 VSSA 210f
C12 H2 VSSA 190f
C13 H3 H0 5f
C14 cr0 crn0 4f
C15 crn0 VSSA 6f
C16 crn1 VSSA 8f
C17 crn2 cr1 1f
C18 crn3 VSSA 3f
.ends rotor
"""


def decay(ratio, length=6e-6):
    """An ideal free decay of the I pair, held between updates, sampled as the decks write it."""
    time = np.linspace(0, length, 24001)
    level = 0.05 * ratio ** np.floor(time / 250e-9)
    pa = np.where((time % 250e-9) < 125e-9, 1.8, 0.0)
    flat = np.full_like(time, 0.6)
    return {"time": time, "h0": 0.6 + level, "h2": 0.6 - level, "h1": flat, "h3": flat, "pa": pa}


class Rotor(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.netlist = Path(self.folder.name) / "cells.spice"
        self.netlist.write_text(NETLIST)

    def tearDown(self):
        self.folder.cleanup()

    def test_bandwidth_of_the_nominal_pole(self):
        # alpha1 = 0.85 gives 207 kHz at an 8 MHz clock (4 MHz update rate)
        self.assertAlmostEqual(rotor.bandwidth_khz(0.85), 207.4, delta=0.3)
        self.assertAlmostEqual(rotor.bandwidth_khz(0.85, clock=16e6), 414.8, delta=0.6)
        self.assertGreater(rotor.bandwidth_khz(0.8), rotor.bandwidth_khz(0.9))

    def test_pole_that_does_not_decay_fails(self):
        for bad in (1.0, 1.02, 0.0, -0.5):
            with self.assertRaises(records.RecordError):
                rotor.bandwidth_khz(bad)

    def test_decay_gives_its_ratio_and_bandwidth(self):
        figures = rotor.analyse(decay(0.853), self.netlist)
        self.assertAlmostEqual(figures["alpha1"], 0.853, delta=1e-4)
        expected = 4e6 / math.pi * math.acos(1 - 0.147 ** 2 / (2 * 0.853)) / 1e3
        self.assertAlmostEqual(figures["bw_khz"], expected, delta=0.2)
        self.assertLess(rotor.analyse(decay(0.87), self.netlist)["bw_khz"], figures["bw_khz"])

    def test_wiring_sums_ground_and_coupling_in_every_unit(self):
        figures = rotor.wiring(self.netlist, "rotor")
        self.assertAlmostEqual(figures["X0"], 14.0, delta=1e-9)
        self.assertAlmostEqual(figures["CR0"], 36.0, delta=1e-9)
        self.assertAlmostEqual(figures["X1"], 11.0, delta=1e-9)
        self.assertAlmostEqual(figures["X2"], 1.5, delta=1e-9)
        self.assertAlmostEqual(figures["H0"], 205.0, delta=1e-9)
        self.assertAlmostEqual(figures["H3"], 5.0, delta=1e-9)

    def test_capacitors_of_other_cells_do_not_count(self):
        self.assertAlmostEqual(rotor.wiring(self.netlist, "rotor")["X0"], 14.0, delta=1e-9)
        self.assertAlmostEqual(rotor.wiring(self.netlist, "other", ["X0"])["X0"], 500.0, delta=1e-9)

    def test_figures_carry_each_net_by_name(self):
        figures = rotor.analyse(decay(0.85), self.netlist)
        self.assertAlmostEqual(figures["x3_ff"], 40.0, delta=1e-9)
        self.assertAlmostEqual(figures["cr1_narrow_ff"], 26.0, delta=1e-9)
        self.assertAlmostEqual(figures["cr2_narrow_ff"], 7.0, delta=1e-9)

    def test_wide_mode_counts_each_pair_as_one_node(self):
        # the coupling between CR0 and its own switched unit drops out, CRN's own load comes in
        wide = rotor.wiring(self.netlist, "rotor", groups=rotor.WIDE)
        self.assertAlmostEqual(wide["CR0"], 38.0, delta=1e-9)
        self.assertAlmostEqual(wide["CR1"], 34.0, delta=1e-9)
        self.assertAlmostEqual(wide["CR2"], 8.0, delta=1e-9)
        self.assertAlmostEqual(wide["CR3"], 36.0, delta=1e-9)
        figures = rotor.analyse(decay(0.85), self.netlist)
        self.assertAlmostEqual(figures["cr0_wide_ff"], 38.0, delta=1e-9)
        self.assertAlmostEqual(figures["cr0_narrow_ff"], 36.0, delta=1e-9)
        self.assertAlmostEqual(figures["cr_narrow_spread_ff"], 29.0, delta=1e-9)
        self.assertAlmostEqual(figures["cr_wide_spread_ff"], 30.0, delta=1e-9)

    def test_spread_takes_largest_less_smallest_in_any_order(self):
        self.assertAlmostEqual(rotor.spread([20.0, 23.5, 21.0]), 3.5, delta=1e-12)
        self.assertAlmostEqual(rotor.spread([23.5, 20.0, 21.0]), 3.5, delta=1e-12)
        for bad in ([], [21.0], [20.0, float("nan")]):
            with self.assertRaises(records.RecordError):
                rotor.spread(bad)

    def test_narrow_decay_gives_its_own_pole(self):
        # alpha1 = 0.9 is the narrow mode's ideal pole, 134 kHz
        figures = rotor.analyse(decay(0.857), self.netlist, narrow=decay(0.9, 2.7e-6))
        self.assertAlmostEqual(figures["alpha1_narrow"], 0.9, delta=1e-4)
        self.assertAlmostEqual(figures["bw_narrow_khz"], 134.4, delta=0.5)
        self.assertAlmostEqual(figures["alpha1"], 0.857, delta=1e-4)
        self.assertGreater(figures["bw_khz"], figures["bw_narrow_khz"] * 1.4)
        self.assertNotIn("bw_narrow_khz", rotor.analyse(decay(0.857), self.netlist))

    def test_narrow_decay_that_never_rotated_fails(self):
        still = decay(0.9, 2.7e-6)
        still["pa"] = np.zeros_like(still["pa"])
        with self.assertRaises(records.RecordError):
            rotor.analyse(decay(0.857), self.netlist, narrow=still)
        with self.assertRaises(records.RecordError):
            rotor.analyse(decay(0.857), self.netlist, narrow=decay(1.0, 2.7e-6))

    def test_missing_switched_unit_net_fails(self):
        plain = Path(self.folder.name) / "no_crn.spice"
        plain.write_text(NETLIST.replace("C18 crn3 VSSA 3f\n", ""))
        with self.assertRaises(records.RecordError):
            rotor.wiring(plain, "rotor")

    def test_schematic_netlist_fails(self):
        # a netlist with no extracted capacitance on a net is not an extraction
        plain = Path(self.folder.name) / "plain.spice"
        plain.write_text(".subckt rotor X0 H0\nX1 H0 VSSA sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65\n.ends\n")
        with self.assertRaises(records.RecordError):
            rotor.wiring(plain, "rotor")

    def test_missing_or_garbled_netlist_fails(self):
        with self.assertRaises(records.RecordError):
            rotor.wiring(Path(self.folder.name) / "none.spice", "rotor")
        with self.assertRaises(records.RecordError):
            rotor.wiring(self.netlist, "rotor_b")
        garbled = Path(self.folder.name) / "garbled.spice"
        garbled.write_text(NETLIST.replace("12f", "twelve"))
        with self.assertRaises(records.RecordError):
            rotor.wiring(garbled, "rotor")
        cut = Path(self.folder.name) / "cut.spice"
        cut.write_text(NETLIST.replace("C5 X3 VSSA 40e-15", "C5 X3 VSSA"))
        with self.assertRaises(records.RecordError):
            rotor.wiring(cut, "rotor")

    def test_missing_decay_fails(self):
        with self.assertRaises(records.RecordError):
            records.read(Path(self.folder.name) / "decay.txt", ["time"])


if __name__ == "__main__":
    unittest.main()
