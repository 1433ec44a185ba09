"""Counts of KLayout DRC report databases, by rule."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from measure import drc, records

CASES = Path(__file__).parent / "cases" / "drc"
ROOT = Path(__file__).parent.parent


class Markers(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def edited(self, name, old, new):
        text = (CASES / name).read_text()
        self.assertIn(old, text)
        path = self.folder / name
        path.write_text(text.replace(old, new, 1))
        return path

    def test_known_counts_with_multiplicity(self):
        counts, descriptions = drc.markers(CASES / "markers.lyrdb")
        self.assertEqual(counts, {"li.1": 0, "m1.1": 4, "m2.2": 1})
        self.assertEqual(descriptions["m2.2"], "m2.2 : min. m2 spacing : 0.14um")

    def test_clean_platform_run(self):
        counts, _ = drc.markers(CASES / "platform_clean.lyrdb")
        self.assertEqual(len(counts), 145)
        self.assertEqual(sum(counts.values()), 0)

    def test_quoted_rule_names(self):
        counts, _ = drc.markers(CASES / "pins.lyrdb", listed_only=True)
        self.assertEqual(counts, {"69/16: met2, pin/label not-over drawing:69/20": 9,
                                  "70/16: met3, pin/label not-over drawing:70/20": 9})

    def test_empty_list_only_where_the_deck_lists_what_it_found(self):
        self.assertEqual(drc.markers(CASES / "pins_clean.lyrdb", listed_only=True), ({}, {}))
        with self.assertRaisesRegex(records.RecordError, "checked nothing"):
            drc.markers(CASES / "pins_clean.lyrdb")

    def test_missing_database_fails(self):
        with self.assertRaisesRegex(records.RecordError, "missing"):
            drc.markers(self.folder / "none.lyrdb")

    def test_cut_short_fails(self):
        text = (CASES / "markers.lyrdb").read_text()
        path = self.folder / "cut.lyrdb"
        path.write_text(text[:text.index("<category>m2.2</category>")])
        with self.assertRaisesRegex(records.RecordError, "not a whole"):
            drc.markers(path)

    def test_marker_of_an_unlisted_rule_fails(self):
        path = self.edited("markers.lyrdb", "<category>m2.2</category>", "<category>m3.2</category>")
        with self.assertRaisesRegex(records.RecordError, "unlisted"):
            drc.markers(path)

    def test_garbled_multiplicity_fails(self):
        for value in ("x", "-1", "0", "1.5"):
            with self.subTest(value=value):
                path = self.edited("markers.lyrdb", "<multiplicity>3</multiplicity>", f"<multiplicity>{value}</multiplicity>")
                with self.assertRaises(records.RecordError):
                    drc.markers(path)

    def test_other_xml_fails(self):
        path = self.folder / "other.lyrdb"
        path.write_text('<?xml version="1.0"?>\n<layer-properties></layer-properties>\n')
        with self.assertRaisesRegex(records.RecordError, "not a KLayout"):
            drc.markers(path)

    def test_command_line(self):
        done = subprocess.run([sys.executable, "-m", "measure.drc", str(CASES / "markers.lyrdb")], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.split("\n")
        self.assertIn("rules = 3", lines)
        self.assertIn("markers = 5", lines)
        self.assertIn("     4  m1.1  (m1.1 : min. m1 width : 0.14um)", lines)
        done = subprocess.run([sys.executable, "-m", "measure.drc", str(self.folder / "none.lyrdb")], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("markers", done.stdout)


if __name__ == "__main__":
    unittest.main()
