import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import filter as bench
from measure import filter_cells, plan, records, spectral
from tests import synthetic

PHASE = synthetic.PHASE
HIGH = synthetic.HIGH
START = 0.5e-6


def logic(time, start=START, delay=0.5e-9, precharge=0, upsets=None, overlap=0.0, phases=None):
    """Clock, PA, PB and ROT0..3 of a phase generator on the given time grid.

    The clock rises 'precharge' periods before start and every PHASE after (1 ns ramps); the phases
    run from start. The outputs move 'delay' after the middle of each edge. upsets maps a phase
    index to a ROT value (bit 0 is ROT0), phases maps one to a (PA, PB) pair. With 'overlap', the
    old ROT bit falls that long after the new one rises.
    """
    upsets, phases = upsets or {}, phases or {}
    offset = time - (start - precharge * PHASE)
    place = offset % PHASE
    rising = np.clip(place / 1e-9, 0, 1)
    falling = np.clip(1 - (place - PHASE / 2) / 1e-9, 0, 1)
    clock = np.where(offset < 0, 0.0, np.where(place < PHASE / 2, rising, falling))

    def state(moment):
        index = np.floor((moment - start - 0.5e-9 - delay) / PHASE).astype(int)
        value = np.where(index >= 0, 1 << ((np.maximum(index, 0) // 2) % 4), 1)
        pa = np.where((index >= 0) & (index % 2 == 0), 1.0, 0.0)
        pb = 1.0 - pa
        for phase, forced in upsets.items():
            value = np.where(index == phase, forced, value)
        for phase, (forced_a, forced_b) in phases.items():
            pa, pb = np.where(index == phase, forced_a, pa), np.where(index == phase, forced_b, pb)
        return value, pa, pb

    value, pa, pb = state(time)
    late, _, _ = state(time - overlap)
    table = {"time": time, "clk": HIGH * clock, "pa": HIGH * pa, "pb": HIGH * pb}
    for bit in range(4):
        table[f"rot{bit}"] = HIGH * (((value >> bit) & 1) | ((late >> bit) & 1))
    return table


def grid(length=4e-6, step=0.25e-9):
    return np.arange(0, length, step)


class Faults(unittest.TestCase):
    def test_a_clean_ring_has_no_fault(self):
        found = filter_cells.faults(logic(grid()))
        self.assertEqual(found["rotation_faults"], 0)
        self.assertEqual(found["phase_faults"], 0)
        self.assertEqual(found["phase_ends"], 28)

    def test_ends_are_lead_before_each_rising_clock_edge(self):
        ends, threshold = filter_cells.phase_ends(logic(grid()))
        expected = START + 0.5e-9 + PHASE * np.arange(28) - 2e-9
        np.testing.assert_allclose(ends, expected, atol=1e-12)
        self.assertAlmostEqual(threshold, HIGH / 2)

    def test_each_corrupted_update_counts_its_two_phase_ends(self):
        for value in (0b0000, 0b0011, 0b1111, 0b0111):
            table = logic(grid(), upsets={4: value, 5: value, 9: value})
            self.assertEqual(filter_cells.faults(table)["rotation_faults"], 3, f"value {value:04b}")

    def test_one_hot_upsets_are_no_rotation_fault(self):
        table = logic(grid(), upsets={4: 0b1000, 5: 0b1000})
        self.assertEqual(filter_cells.faults(table)["rotation_faults"], 0)

    def test_overlap_after_the_edge_is_not_read(self):
        # Two bits high for 3 ns after every update: read after the edge, every update would count
        table = logic(grid(), overlap=3e-9)
        self.assertEqual(table["rot0"][int(round((START + 2 * PHASE + 2.5e-9) / 0.25e-9))], HIGH)
        self.assertEqual(filter_cells.faults(table)["rotation_faults"], 0)

    def test_both_phases_high_counts(self):
        table = logic(grid(), phases={6: (1.0, 1.0)})
        self.assertEqual(filter_cells.faults(table)["phase_faults"], 1)

    def test_stopped_phases_count_at_every_end(self):
        # PA stays high from phase 10 on, so the ends of phases 11 to 26 find it stuck
        table = logic(grid(), phases={index: (1.0, 0.0) for index in range(10, 40)})
        self.assertEqual(filter_cells.faults(table)["phase_faults"], 16)

    def test_precharge_is_not_a_phase_fault(self):
        found = filter_cells.faults(logic(grid(), start=1.5e-6, precharge=8))
        self.assertEqual(found["phase_faults"], 0)
        self.assertEqual(found["phase_ends"], 28)

    def test_rotation_is_read_in_precharge_too(self):
        table = logic(grid(), start=1.5e-6, precharge=8, upsets={-3: 0b0000})
        self.assertEqual(filter_cells.faults(table)["rotation_faults"], 1)


class Inputs(unittest.TestCase):
    def test_missing_clock_fails(self):
        table = logic(grid())
        del table["clk"]
        with self.assertRaises(records.RecordError):
            filter_cells.faults(table)

    def test_stopped_clock_fails(self):
        table = dict(logic(grid()), clk=np.zeros_like(grid()))
        with self.assertRaises(records.RecordError):
            filter_cells.faults(table)

    def test_phases_that_never_ran_fail(self):
        table = dict(logic(grid()), pa=np.zeros_like(grid()))
        with self.assertRaises(records.RecordError):
            filter_cells.faults(table)

    def test_missing_record_fails_the_run(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": tempfile.mkdtemp()}), \
                mock.patch("sys.argv", ["filter_cells"]), self.assertRaises(SystemExit) as stop:
            filter_cells.main()
        self.assertEqual(stop.exception.code, 1)


def with_nar(table, update=None, delay=0.5e-9, extra=()):
    """NAR rising 'delay' after the start of the given update (a PA phase index), and pulses of one
    phase that start 'extra' seconds into the record."""
    time = table["time"]
    nar = np.zeros_like(time)
    if update is not None:
        nar[time >= START + update * PHASE + 0.5e-9 + delay] = HIGH
    for moment in extra:
        nar[(time >= moment) & (time < moment + PHASE)] = HIGH
    return dict(table, nar=nar)


class Mode(unittest.TestCase):
    NARROW_AT = START + 20.1 * PHASE

    def test_nar_at_the_update_boundary_has_no_fault(self):
        figures = filter_cells.mode_faults(with_nar(logic(grid()), update=24), self.NARROW_AT)
        self.assertEqual(figures["mode_faults"], 0)
        self.assertAlmostEqual(figures["mode_delay_ns"], (3.9 * PHASE + 1e-9) * 1e9, delta=0.3)

    def test_nar_that_never_rises_is_one_fault(self):
        self.assertEqual(filter_cells.mode_faults(with_nar(logic(grid())), self.NARROW_AT)["mode_faults"], 1)

    def test_nar_inside_an_update_counts(self):
        # Rising with PB, the middle of an update
        figures = filter_cells.mode_faults(with_nar(logic(grid()), update=23), self.NARROW_AT)
        self.assertGreaterEqual(figures["mode_faults"], 1)

    def test_late_nar_counts(self):
        figures = filter_cells.mode_faults(with_nar(logic(grid()), update=28), self.NARROW_AT)
        self.assertEqual(figures["mode_faults"], 1)

    def test_early_pulse_counts(self):
        figures = filter_cells.mode_faults(with_nar(logic(grid()), update=24, extra=[START + 4 * PHASE + 1e-9]), self.NARROW_AT)
        self.assertGreaterEqual(figures["mode_faults"], 2)

    def test_missing_nar_fails(self):
        with self.assertRaises(records.RecordError):
            filter_cells.mode_faults(logic(grid()), self.NARROW_AT)


class Record(unittest.TestCase):
    def test_figures_of_an_ideal_rotor_with_one_upset(self):
        folder = Path(tempfile.mkdtemp())
        time, h, _ = synthetic.rotor(synthetic.tones(plan.TONES, flips={"image": 14e-6}), 24e-6)
        table = logic(time, start=2e-6, delay=0.0, upsets={30: 0b0101})
        # NARROW at 22 us; NAR follows at the boundary of update 80 (22.0 us plus the synchroniser)
        nar = np.where(time >= 2e-6 + 162 * PHASE, HIGH, 0.0)
        columns = {"time": time, **{f"h{index}": h[index] for index in range(4)}}
        columns.update({name: table[name] for name in ("clk", "pa", "pb", *filter_cells.ROTATION)}, nar=nar)
        synthetic.write(folder / "filter_cells.txt", columns)
        (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
        synthetic.filter_params(folder / "filter_cells_params.txt", plan.TONES, flip=14e-6)
        with open(folder / "filter_cells_params.txt", "a") as params:
            params.write("tnarrow = 2.2e-05\n")
        printed = io.StringIO()
        with mock.patch("sys.argv", ["filter_cells", str(folder)]), contextlib.redirect_stdout(printed):
            filter_cells.main()
        figures = dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in printed.getvalue().split("\n") if line))
        self.assertEqual(figures["rotation_faults"], 1)
        self.assertEqual(figures["phase_faults"], 0)
        self.assertEqual(figures["mode_faults"], 0)
        self.assertEqual(figures["cpu_s"], 12.5)
        whole = records.read(folder / "filter_cells.txt")
        reference = bench.analyse({name: values[whole["time"] < 22e-6] for name, values in whole.items()}, 14e-6, settle=7e-6, flip_settle=3e-6)
        self.assertAlmostEqual(figures["gain_db"], reference["gain_db"], places=4)
        self.assertAlmostEqual(figures["gain_db"], spectral.db(synthetic.ideal_gain(frequency=plan.CENTRE)), delta=0.05)


if __name__ == "__main__":
    unittest.main()
