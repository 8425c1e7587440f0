"""Tests of the layout rule script on small layouts with known answers"""

import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(ROOT, "tests", "cases", "rules")
LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


def build(case, folder):
    """Write the rectangles of a case as a GDS file, and return it with the expected figures"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    expected = {}
    with open(os.path.join(CASES, case)) as source:
        for line in source:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "expect":
                expected[words[1]] = words[2]
                continue
            layer = layout.layer(*LAYERS[words[0]])
            x1, y1, x2, y2 = (float(word) for word in words[1:5])
            top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, case.replace(".txt", ".gds"))
    layout.write(path)
    return path, expected


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = value.split(",")[0].split()[0]
    return result.returncode, figures, result.stdout + result.stderr


def check_case(case, folder):
    path, expected = build(case, folder)
    code, figures, output = run(path)
    problems = []
    for name, value in expected.items():
        if name not in figures:
            problems.append(f"{name} not printed")
        elif value == "none" or figures[name] == "none":
            if value != figures[name]:
                problems.append(f"{name} = {figures[name]}, expected {value}")
        elif abs(float(figures[name]) - float(value)) > 0.0015:
            problems.append(f"{name} = {figures[name]}, expected {value}")
    violations = sum(int(value) for name, value in figures.items() if name.endswith("_count"))
    if code != (1 if violations else 0):
        problems.append(f"exit {code} with {violations} violations")
    return problems, output


def check_failure(label, arguments):
    code, figures, output = run(*arguments)
    if code != 2 or figures:
        return [f"{label}: exit {code}, figures {figures}, expected exit 2 and none"]
    return []


def main():
    failed = 0
    passed = 0
    with tempfile.TemporaryDirectory() as folder:
        for case in sorted(os.listdir(CASES)):
            problems, output = check_case(case, folder)
            if problems:
                failed += 1
                print(f"FAIL {case}: {'; '.join(problems)}")
                print(output)
            else:
                passed += 1
                print(f"pass {case}")

        # Missing and unreadable layouts
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as target:
            target.write(b"\x00\x06\x00\x02\x02\x58not a layout")
        empty = os.path.join(folder, "empty.gds")
        open(empty, "wb").close()
        for label, arguments in [
            ("missing layout", [os.path.join(folder, "missing.gds")]),
            ("garbled layout", [garbled]),
            ("empty file", [empty]),
            ("missing top cell", [build("metal1_narrow.txt", folder)[0], "nocell"]),
        ]:
            problems = check_failure(label, arguments)
            if problems:
                failed += 1
                print(f"FAIL {problems[0]}")
            else:
                passed += 1
                print(f"pass {label}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
