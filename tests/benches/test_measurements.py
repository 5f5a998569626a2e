#!/usr/bin/env python3
# ==============================================================================
# test_measurements.py: known-answer tests of the shared bench measurements
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases")
RUNS = os.path.join(ROOT, "build", "tests", "benches")

SETTLING_ERRORS = {
    "unmeasured": "final value of v(signal) not measured",
    "uncrossed": "never crossed its settling band",
    "unsettled": "is still leaving its band",
    "cut": "final window of v(signal) is empty or ends after the run",
    "nopeak": "peak window of v(signal) is empty",
}


# ------------------------------------------------------------------------------
# Case tables and runs
# ------------------------------------------------------------------------------

def read_cases(name, columns):
    """Rows of a case table as lists of words; the last column takes the rest of the line."""
    rows = []
    with open(os.path.join(CASES, name)) as table:
        for line in table:
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) < columns:
                raise ValueError(f"{name}: too few columns in {line.strip()!r}")
            rows.append(words[:columns - 1] + [" ".join(words[columns - 1:])])
    if not rows:
        raise ValueError(f"{name} holds no case")
    return rows


def run_deck(deck, folder, circuit):
    """Run a test deck with its case circuit in a folder of its own. Returns (exit code, log)."""
    folder = os.path.join(RUNS, folder)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(HERE, deck)) as source:
        text = source.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, deck), "w") as copy:
        copy.write(text)
    with open(os.path.join(folder, "case.spice"), "w") as case:
        case.write(circuit)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as record:
        record.write(log)
    return done.returncode, log


def figures(log):
    """The lines 'name = number' that the test decks echo."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def errors(log):
    """Error lines of a log, less the crossing of a band edge that a signal never reached."""
    return [line for line in log.split("\n") if re.match(r"\s*(error|fatal)", line, re.I)
            and not re.match(r"Error: measure\s+(tup|tdn)\s+when\(WHEN\) : out of interval", line)]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_circuit(name, base, peak_from, stop, points):
    lines = [f"* {name}", f".csparam base = {base}", f".csparam peak_from = {peak_from}", f".csparam stop = {stop}"]
    if points == "-":
        lines += ["vsignal other 0 0", "rsignal other 0 1k"]
    else:
        lines += [f"vsignal signal 0 pwl({points})", "rsignal signal 0 1k"]
    return "\n".join(lines) + "\n"


class Settling(unittest.TestCase):

    def test_cases(self):
        for name, expected, hi, lo, peak, overshoot, base, peak_from, stop, points in read_cases("settling.txt", 10):
            with self.subTest(case=name):
                circuit = settling_circuit(name, base, peak_from, stop, points)
                status, log = run_deck("settling.sp", f"settling/{name}", circuit)
                if expected in SETTLING_ERRORS:
                    self.assertNotEqual(status, 0, f"{name} did not fail")
                    self.assertIn(SETTLING_ERRORS[expected], log)
                    continue
                self.assertEqual(status, 0, f"{name} failed:\n{log}")
                self.assertEqual(errors(log), [])
                found = figures(log)
                self.assertLess(abs(found["tsettle"] / float(expected) - 1), 1e-3)
                self.assertAlmostEqual(found["hi"], float(hi), delta=1e-5)
                self.assertAlmostEqual(found["lo"], float(lo), delta=1e-5)
                self.assertAlmostEqual(found["peak"], float(peak), delta=1e-5)
                self.assertAlmostEqual(found["overshoot_pct"], float(overshoot), delta=1e-3)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def loop_circuit(name, node, gain, poles, zeros):
    """An inverting gain, ideal zeros and buffered RC poles in a ring from node back to its driver."""
    lines = [f"* {name}", f"eamp n0 0 0 {node} {gain}"]
    stage = 0
    for index, zero in enumerate([] if zeros == "-" else zeros.split(","), 1):
        lines += [f"czero{index} n{stage} sense{index} {1 / (2 * math.pi * float(zero) * 1e3):.9e}",
                  f"vzero{index} sense{index} 0 0",
                  f"bzero{index} n{stage + 1} 0 v=v(n{stage}) + 1e3*i(vzero{index})"]
        stage += 1
    for index, pole in enumerate(poles.split(","), 1):
        lines += [f"rpole{index} n{stage} rc{index} 1k",
                  f"cpole{index} rc{index} 0 {1 / (2 * math.pi * float(pole) * 1e3):.9e}",
                  f"epole{index} n{stage + 1} 0 rc{index} 0 1"]
        stage += 1
    lines += [f"vloop {node} n{stage} 0 ac 0", f"iloop 0 {node} 0 ac 0"]
    return "\n".join(lines) + "\n"


class LoopMargin(unittest.TestCase):

    def test_cases(self):
        for name, margin, crossings, ugf, node, gain, poles, zeros in read_cases("loop_margin.txt", 8):
            zeros = zeros.strip()
            with self.subTest(case=name):
                status, log = run_deck("loop_margin.sp", f"loop_margin/{name}", loop_circuit(name, node, gain, poles, zeros))
                if margin == "fail":
                    self.assertNotEqual(status, 0, f"{name} did not fail")
                    self.assertIn("no unity crossing with gain at DC", log)
                    continue
                self.assertEqual(status, 0, f"{name} failed:\n{log}")
                self.assertEqual(errors(log), [])
                found = figures(log)
                self.assertAlmostEqual(found["margin"], float(margin), delta=0.2)
                self.assertEqual(found["crossings"], float(crossings))
                self.assertLess(abs(found["ugf"] / float(ugf) - 1), 5e-3)


# ------------------------------------------------------------------------------
# Incremental slope
# ------------------------------------------------------------------------------

# parabolas bent up and down about 0.7 and 1.1 V put the worst slope at either
# end of the sweep, with either sign; the last case is a plain gain
SLOPE_CASES = {"0": (0, 0.845), "1": (0, -0.845), "2": (0, -0.845), "3": (0, 0.845), "4": (0, -0.1996008)}


def slope_lines(log):
    return {name: (float(faults), float(worst)) for name, faults, worst
            in re.findall(r"(?m)^(?:case )?(\w+): faults = (\S+)(?: worst = (\S+))?$", log) if worst}


class Slope(unittest.TestCase):

    def test_known_sweeps(self):
        # 200 Ohm into 100 kOhm, or 400 Ohm, a factor of 2 apart
        for name, ohm, expected in (("divider_200", 200, -0.1996008), ("divider_400", 400, -0.3984064)):
            with self.subTest(case=name):
                circuit = f"* {name}\nvin in 0 0.9\nrseries in out {ohm}\nrload out mid 100k\nvmid mid 0 0.9\n"
                status, log = run_deck("slope.sp", f"slope/{name}", circuit)
                self.assertEqual(status, 0, f"{name} failed:\n{log}")
                found = slope_lines(log)
                for case, (faults, worst) in SLOPE_CASES.items():
                    self.assertEqual(found[case][0], faults, f"case {case}")
                    self.assertAlmostEqual(found[case][1], worst, delta=1e-6, msg=f"case {case}")
                self.assertEqual(found["circuit"][0], 0)
                self.assertAlmostEqual(found["circuit"][1], expected, delta=1e-5)
                for faulty in ("uneven", "short", "truncated"):
                    self.assertRegex(log, rf"(?m)^{faulty}: faults = [1-9]")

    def test_missing_output_fails(self):
        status, log = run_deck("slope.sp", "slope/missing", "* missing\nvin in 0 0.9\nrload in 0 100k\n")
        self.assertTrue(status != 0 or re.search(r"(?m)^circuit: faults = [1-9]", log), log)
        self.assertNotRegex(log, r"(?m)^circuit: faults = 0 ")


if __name__ == "__main__":
    unittest.main()
