#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ff_tt_ratio.py"
CASES = Path("tests/cases/ratio")
LABEL = "test run of the ratio cases"


def pair(name, tt=None, ff=None):
    return [str(CASES / f"{tt or name}.tt.csv"), str(CASES / f"{ff or name}.ff.csv")]


class Run:
    def __init__(self, *sets, listed=None):
        self.folder = tempfile.TemporaryDirectory()
        self.output = Path(self.folder.name) / "ratio.md"
        command = [sys.executable, str(SCRIPT), "--label", LABEL, "--output", str(self.output)]
        for one in sets:
            command += ["--set", *one]
        if listed:
            command += ["--listed", *listed]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.status, self.stderr = done.returncode, done.stderr
        self.text = self.output.read_text() if self.output.exists() else None
        self.left = sorted(os.listdir(self.folder.name))
        self.folder.cleanup()

    def body(self):
        return self.text.split("\n", 6)[6]


def row(cell, table, count, median, least, greatest):
    return f"| sky130_fd_sc_hd__{cell} | {table} | {count} | {median} | {least} | {greatest} |"


class Figures(unittest.TestCase):
    def passes(self, *sets):
        run = Run(*sets)
        self.assertEqual(run.status, 0, run.stderr)
        self.assertEqual(run.stderr, "")
        self.assertEqual(run.left, ["ratio.md"])
        return run

    def test_three_entries_by_hand(self):
        # excess = 100 * ((own_ff / own_tt) / (kit_ff / kit_tt) - 1)
        # 0.01 ns, 0.0005 pF: (60 / 100) / (50 / 100) = 1.2, so +20%
        # 0.01 ns, 0.00115039 pF: (112.5 / 200) / (50 / 100) = 1.125, so +12.5%
        # 0.0230506 ns, 0.0005 pF: (20 / 50) / (20 / 40) = 0.8, so -20%
        # the median of -20, 12.5 and 20 is 12.5, their mean 4.2
        run = self.passes(["plain", *pair("three")])
        self.assertIn("The median excess of set plain is 12.5% over 3 entries.", run.text)
        self.assertIn(row("a21oi_1", "cell_rise", 3, "12.5%", "-20.0%", "20.0%"), run.text)

        reversed_run = self.passes(["plain", *pair("three_reversed")])
        self.assertEqual(reversed_run.body(), run.body())

    def test_least_and_greatest_in_both_orders(self):
        # cell_fall +30, +12, -5 and fall_transition -7.5, +4, +25 in file order
        for name in ("spread", "spread_reversed"):
            run = self.passes(["plain", *pair(name)])
            table = run.text.split("|---|---|---|---|---|---|\n")[1].splitlines()
            self.assertEqual(
                table,
                [
                    row("nor3_4", "cell_rise", 1, "8.0%", "8.0%", "8.0%"),
                    row("xnor2_1", "cell_fall", 3, "12.0%", "-5.0%", "30.0%"),
                    row("xnor2_1", "fall_transition", 3, "4.0%", "-7.5%", "25.0%"),
                ],
                name,
            )
            self.assertIn("The median excess of set plain is 8.0% over 7 entries.", run.text)

    def test_listed_row_gives_the_runs_figures(self):
        key = "extracted:liberty:ff_1v95_n40c/present"
        run = Run(["plain", *pair("three")], ["extracted", *pair("even")], listed=[str(CASES / "pending_agrees"), key])
        self.assertEqual(run.status, 0, run.stderr)
        for pending, says in (
            ("pending_differs", "does not give the run's figure 'extracted 5.0% over 4 entries'"),
            ("pending_without", "0 rows"),
            ("pending_other_set", "does not give the run's figure 'plain 12.5% over 3 entries'"),
            ("pending_longer_word", "does not give the run's figure 'plain 12.5% over 3 entries'"),
            ("absent_pending", "cannot be read"),
        ):
            run = Run(["plain", *pair("three")], ["extracted", *pair("even")], listed=[str(CASES / pending), key])
            self.assertEqual(run.status, 1, pending)
            self.assertIn(says, run.stderr, pending)
            self.assertEqual(run.left, [], pending)

    def test_even_count_takes_the_middle_pair(self):
        # +40, -10, +10 and 0, so the median is (0 + 10) / 2 and the mean 10
        run = self.passes(["plain", *pair("even")])
        self.assertIn("The median excess of set plain is 5.0% over 4 entries.", run.text)
        self.assertIn(row("nor3_4", "rise_transition", 4, "5.0%", "-10.0%", "40.0%"), run.text)

    def test_non_positive_values_are_left_out(self):
        # a zero own ff and a negative kit tt are left out; 0.001 ps is used and gives +100%
        run = self.passes(["plain", *pair("left_out")])
        self.assertIn("The median excess of set plain is 20.0% over 3 entries.", run.text)
        self.assertIn("2 matched entries were left out, since a value of zero or less", run.text)
        self.assertIn(row("a21oi_1", "cell_fall", 3, "20.0%", "0.0%", "100.0%"), run.text)

    def test_unmatched_entries_are_counted(self):
        run = self.passes(["plain", *pair("unmatched")])
        self.assertIn("1 entry of the tt file and 2 of the ff file have no partner.", run.text)
        self.assertIn("The median excess of set plain is 12.5% over 3 entries.", run.text)
        self.assertIn("0 matched entries were left out", run.text)

    def test_report_layout(self):
        run = self.passes(["plain", *pair("three")], ["extracted", *pair("even")])
        lines = run.text.splitlines()
        self.assertTrue(lines[0].startswith("# "))
        self.assertEqual(lines[2], "This file is generated by scripts/ff_tt_ratio.py.")
        self.assertIn(LABEL, lines[4])
        for path in pair("three") + pair("even"):
            self.assertIn(f"`{path}`", lines[4])
        self.assertLess(lines.index("## plain"), lines.index("## extracted"))
        self.assertIn("0 entries of the tt file and 0 of the ff file have no partner.", run.text)

    def test_thousands_separator(self):
        rows = ["cell,arc,timing_sense,table,slew_ns,load_pf,own_ps,kit_ps"]
        with tempfile.TemporaryDirectory() as folder:
            for corner, own in (("tt", 100), ("ff", 60)):
                entries = [f"c,a,negative_unate,cell_rise,{i},{j},{own},{own}" for i in range(40) for j in range(25)]
                lines = rows + entries
                Path(folder, f"large.{corner}.csv").write_text("\n".join(lines) + "\n")
            run = self.passes(["plain", f"{folder}/large.tt.csv", f"{folder}/large.ff.csv"])
        self.assertIn("The median excess of set plain is 0.0% over 1,000 entries.", run.text)
        self.assertIn("| c | cell_rise | 1,000 | 0.0% | 0.0% | 0.0% |", run.text)


class Failures(unittest.TestCase):
    def fails(self, named, *sets):
        run = Run(*sets)
        self.assertEqual(run.status, 1, run.stderr)
        self.assertTrue(run.stderr.startswith("ff_tt_ratio: "), run.stderr)
        self.assertEqual(len(run.stderr.splitlines()), 1, run.stderr)
        self.assertIn(named, run.stderr)
        self.assertEqual(run.left, [])

    def bad_ff(self, name, line):
        path = str(CASES / f"{name}.ff.csv")
        named = f"{path} line {line}:" if line else f"{path}:"
        self.fails(named, ["plain", *pair("three", ff=name)])

    def test_missing_file(self):
        self.bad_ff("absent", None)

    def test_too_few_fields(self):
        self.bad_ff("short_line", 3)

    def test_too_many_fields(self):
        self.bad_ff("long_line", 3)

    def test_non_numeric_value(self):
        self.bad_ff("non_numeric", 3)

    def test_value_not_finite(self):
        self.bad_ff("not_finite", 3)

    def test_wrong_header(self):
        self.bad_ff("wrong_header", 1)

    def test_missing_header(self):
        self.bad_ff("no_header", 1)

    def test_empty_file(self):
        self.bad_ff("empty", None)

    def test_duplicate_entry(self):
        self.bad_ff("duplicate", 5)

    def test_unknown_table(self):
        self.bad_ff("unknown_table", 3)

    def test_garbled_load(self):
        self.bad_ff("garbled_load", 3)

    def test_no_matched_entry(self):
        self.fails(str(CASES / "no_partner.ff.csv"), ["plain", *pair("three", ff="no_partner")])

    def test_no_entry_gives_a_ratio(self):
        self.fails(str(CASES / "none_positive.ff.csv"), ["plain", *pair("three", ff="none_positive")])

    def test_duplicate_set_name(self):
        self.fails("set plain", ["plain", *pair("three")], ["plain", *pair("even")])

    def test_bad_second_set_writes_nothing(self):
        second = ["extracted", *pair("three", ff="duplicate")]
        self.fails(str(CASES / "duplicate.ff.csv"), ["plain", *pair("three")], second)

    def test_no_set(self):
        self.fails("--set")


if __name__ == "__main__":
    unittest.main()
