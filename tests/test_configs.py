"""The sign-off configurations against the locked limits."""

import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


class Corners(unittest.TestCase):
    def test_logic_cells_configuration_runs_the_locked_corners(self):
        locked = load("hamrot.limits.toml")["corner"]
        copied = load("hamrot_cells.toml")["corner"]
        self.assertEqual(copied, locked)

    def test_its_cells_and_layout_are_those_of_the_whole_circuit(self):
        whole, cells = load("hamrot.toml"), load("hamrot_cells.toml")
        self.assertEqual(cells["library"], whole["library"])
        self.assertEqual(cells["cell"], whole["cell"])

    def test_no_row_is_judged_twice(self):
        rows = [row["name"] for name in ("hamrot.limits.toml", "hamrot.toml", "hamrot_cells.toml") for row in load(name).get("spec", [])]
        self.assertEqual(len(rows), len(set(rows)))


if __name__ == "__main__":
    unittest.main()
