import re
import unittest
from pathlib import Path

from measure import plan, startup

ROOT = Path(__file__).resolve().parent.parent


def parameters(deck):
    found = {}
    for line in (ROOT / deck).read_text().split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name.lower()] = value
    return found


def number(text):
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|k|m|u|n)?", text.lower())
    return float(match[1]) * scale.get(match[2] or "", 1)


class FilterDeck(unittest.TestCase):
    def test_tone_plan_matches_the_measurement(self):
        found = parameters("benches/filter_stimulus.spice")
        for index, (name, frequency, amplitude) in enumerate(plan.TONES, start=1):
            self.assertAlmostEqual(number(found[f"f{index}"]), abs(frequency), delta=1)
            self.assertAlmostEqual(number(found[f"a{index}"]), amplitude, delta=1e-9)
        # The image tones are the lower side, written with negative frequencies; the first reverses at tflip
        deck = (ROOT / "benches/filter_stimulus.spice").read_text()
        self.assertIn("v(flip)*a7*cos(-2*pi*f7*time+p7)", deck)
        self.assertIn("v(flip)*a7*sin(-2*pi*f7*time+p7)", deck)
        self.assertIn("a8*cos(-2*pi*f8*time+p8)", deck)
        self.assertIn("a8*sin(-2*pi*f8*time+p8)", deck)
        self.assertEqual([name for name, frequency, _ in plan.TONES if frequency < 0], ["image", "image_1p1"])
        self.assertEqual(plan.FLIPPED, ["image"])


class StartupDeck(unittest.TestCase):
    def test_deck_writes_what_the_measurement_reads(self):
        deck = (ROOT / "benches/startup.sp").read_text()
        found = parameters("benches/startup.sp")
        for name, column in startup.CASES.values():
            self.assertIn(f"wrdata {name} ibias", deck)
            self.assertIn(column, found)
            self.assertIn(f".csparam {column}={column}", deck)
            self.assertIn(f"$&{column}", deck)
        header = " ".join(column for _, column in startup.CASES.values())
        self.assertIn(f'echo "{header}" > startup_times.txt', deck)

    def test_both_filter_records_run_the_same_stimulus(self):
        for deck in ("benches/filter.sp", "benches/filter_cells.sp"):
            text = (ROOT / deck).read_text()
            self.assertIn(".include filter_stimulus.spice", text)
            self.assertIn("tflip", parameters(deck))


class MixerLoad(unittest.TestCase):
    def test_whole_circuit_decks_load_vcmi_as_the_mixer_does(self):
        # A source that only reads v(vcmi) hides the enable kick that the inputs return through VCMI
        for deck in ("filter_stimulus.spice", "wakeup.sp", "testmode.sp", "power.sp", "powerdown.sp"):
            circuit = (ROOT / "benches" / deck).read_text().lower().split(".control")[0]
            self.assertIn("xmixer vcmi isig qsig inip inin inqp inqn mixer", circuit, deck)
            self.assertNotIn("v(vcmi)", circuit, deck)


class Requirements(unittest.TestCase):
    def test_ci_asks_for_the_numpy_that_the_measurements_use(self):
        # np.trapezoid came with NumPy 2.0
        text = (ROOT / ".ci/run").read_text()
        match = re.search(r'"numpy>=(\d+)\.(\d+)"', text)
        self.assertIsNotNone(match)
        self.assertGreaterEqual((int(match[1]), int(match[2])), (2, 0))


if __name__ == "__main__":
    unittest.main()
