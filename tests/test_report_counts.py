# Report count tests

import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = [ROOT / "benches" / "loop_report.ngs", ROOT / "benches" / "loop_place.ngs"]
INTEGER = r"^floor\(.*\)$"
LOOP_BOUND = re.compile(r"^\s*while\s+\w+\s+(?:le|lt)\s+([A-Za-z_]\w*)\s*$")


def definitions(text, name):
    pattern = re.compile(rf"^\s*let\s+{name}\s*=\s*(.+)$")
    return [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]


class FloatCount(unittest.TestCase):
    def test_deck_shows_the_short_walk(self):
        # A count of 15 edges among 22 points comes out 14.999999999999998
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is needed for this test")
        print("running tests/cases/float_count.sp", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "float_count.sp"
            shutil.copy(ROOT / "tests" / "cases" / "float_count.sp", deck)
            log = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                                 text=True, timeout=60).stdout
        found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
        self.assertEqual(float(found["raw_walked"]), 14)
        self.assertEqual(float(found["rounded_walked"]), 15)
        self.assertGreater(float(found["raw_short"]), 0)

    def test_report_loops_walk_rounded_counts(self):
        # Every loop bounded by a variable of the report and the placement
        # must take that bound from floor(), or from a parameter
        checked = 0
        for script in SCRIPTS:
            text = script.read_text()
            bounds = [match.group(1) for match in map(LOOP_BOUND.match, text.splitlines()) if match]
            for bound in bounds:
                for value in definitions(text, bound):
                    checked += 1
                    with self.subTest(script=script.name, bound=bound):
                        self.assertRegex(value, INTEGER)
        self.assertGreater(checked, 1)

    def test_counts_of_edges_are_rounded(self):
        # A count of a 0/1 vector is mean times length, rounded to the nearest
        counts = [line for script in SCRIPTS for line in script.read_text().splitlines()
                  if re.search(r"mean\((\w+)\)\*length\(\1\)", line)]
        self.assertGreater(len(counts), 1)
        for line in counts:
            self.assertRegex(line, r"floor\(mean\((\w+)\)\*length\(\1\) \+ 0\.5\)")

    def test_rule_catches_a_float_bound(self):
        text = "let edges = mean(rises)*length(rises)\nwhile k le edges\n"
        bound = LOOP_BOUND.match(text.splitlines()[1]).group(1)
        self.assertNotRegex(definitions(text, bound)[0], INTEGER)
