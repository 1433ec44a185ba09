"""The sign-off configurations against the locked limits."""

import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


class Rows(unittest.TestCase):
    def test_no_row_is_judged_twice(self):
        rows = [row["name"] for name in ("hamrot.limits.toml", "hamrot.toml") for row in load(name).get("spec", [])]
        self.assertEqual(len(rows), len(set(rows)))

    def test_every_figure_has_its_bench(self):
        whole = load("hamrot.toml")
        benches = {bench["name"] for bench in whole["bench"]}
        for row in load("hamrot.limits.toml")["spec"] + whole["spec"]:
            self.assertIn(row["figure"].split(".")[0], benches, row["name"])


if __name__ == "__main__":
    unittest.main()
