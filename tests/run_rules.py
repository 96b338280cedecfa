"""Known-answer tests of layout/rules.py on small layouts written from tests/cases/rules."""
import glob
import os
import re
import subprocess
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "tests", "rules")


def write_case(path, out):
    expects = []
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    mode = "layout"
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "expect":
                expects.append(" ".join(words[1:]))
            elif words[0] == "rect":
                index = layout.layer(*LAYERS[words[1]])
                x1, y1, x2, y2 = (float(word) for word in words[2:6])
                top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
            elif words[0] in ("missing", "garbled"):
                mode = words[0]
            else:
                raise SystemExit(f"{path}: cannot read '{line.strip()}'")
    if os.path.exists(out):
        os.remove(out)
    if mode == "layout":
        layout.write(out)
    elif mode == "garbled":
        with open(out, "w") as handle:
            handle.write("this is a text file and no layout\n")
    return expects


def check(name, expects, result):
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+(?: \S+)?) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    misses = []
    for expect in expects:
        if expect.startswith("exit "):
            wanted = int(expect.split()[1])
            if result.returncode != wanted:
                misses.append(f"exit {result.returncode}, expected {wanted}")
            continue
        key, value = expect.rsplit(" = ", 1)
        if key not in figures:
            misses.append(f"{key} not printed")
        elif abs(figures[key] - float(value)) > 0.0005:
            misses.append(f"{key} = {figures[key]}, expected {value}")
    return misses


def main():
    os.makedirs(WORK, exist_ok=True)
    cases = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "rules", "*.txt")))
    if not cases:
        print("run_rules: no cases found")
        sys.exit(1)
    failed = 0
    for path in cases:
        name = os.path.splitext(os.path.basename(path))[0]
        gds = os.path.join(WORK, name + ".gds")
        expects = write_case(path, gds)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rules.py"), gds],
                                capture_output=True, text=True)
        misses = check(name, expects, result)
        if misses:
            failed += 1
            print(f"FAIL {name}: {'; '.join(misses)}")
        else:
            print(f"pass {name}")
    print(f"run_rules: {len(cases) - failed} of {len(cases)} cases passed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
