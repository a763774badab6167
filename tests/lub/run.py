#!/usr/bin/env python3
# ============================================================================
# run.py   Runs the LU.b distance script tests
# ============================================================================

import glob
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "lub")
BUILD = os.path.join(ROOT, "build", "lub")
SCRIPT = os.path.join(ROOT, "tools", "lub_distance.py")
CELL = "lub_top"
TOLERANCE = 0.1
TIMEOUT = 60

# Exit status of the script for each expected outcome
STATUS = {"pass": 0, "violation": 1, "error": 2}
RESULT = re.compile(r"^lub\.max_distance_um = (\S+) at \((\S+), (\S+)\) um")


# ----------------------------------------------------------------------------
# Layer names
# ----------------------------------------------------------------------------

# Names resolve through the kit's layer properties rather than the script's
# own table, so a wrong layer number in the script fails a case.
def layer_names():
    if not os.environ.get("PDK_ROOT"):
        raise OSError("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2",
                        "libs.tech", "klayout", "tech", "sg13g2.lyp")
    names = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            names[name] = tuple(int(part) for part in source.split("/"))
    return names


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def read_case(path):
    case = {"check": CELL, "layout": "drawn", "rects": []}
    with open(path) as text:
        for number, line in enumerate(text, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            key, values = words[0], words[1:]
            if key == "rect" and len(values) == 5:
                case["rects"].append((values[0], [float(value) for value in values[1:]]))
            elif key in ("check", "layout", "expect") and len(values) == 1:
                case[key] = values[0]
            elif key in ("distance", "limit") and len(values) == 1:
                case[key] = float(values[0])
            elif key == "at" and len(values) == 2:
                case[key] = [float(value) for value in values]
            else:
                raise ValueError(f"line {number}: cannot parse '{line.strip()}'")
    if case.get("expect") not in STATUS:
        raise ValueError("no expect line of pass, violation or error")
    if case["expect"] != "error" and "distance" not in case:
        raise ValueError("no distance line")
    return case


def write_layout(case, name, names):
    path = os.path.join(BUILD, name + ".gds")
    if os.path.exists(path):
        os.remove(path)
    if case["layout"] == "missing":
        return path
    if case["layout"] == "garbled":
        with open(path, "w") as text:
            text.write("this is not a layout\n" * 20)
        return path
    if case["layout"] != "drawn":
        raise ValueError(f"unknown layout kind {case['layout']}")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, (x1, y1, x2, y2) in case["rects"]:
        if layer not in names:
            raise ValueError(f"layer {layer} is not in the kit's layer table")
        index = layout.layer(*names[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
    return path


def run_case(path, names):
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        case = read_case(path)
        layout = write_layout(case, name, names)
    except (OSError, ValueError, RuntimeError) as error:
        return name, f"bad case: {error}"

    command = [sys.executable, SCRIPT, layout, case["check"]]
    if "limit" in case:
        command += ["--limit", str(case["limit"])]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return name, f"timed out after {TIMEOUT} s"

    lines = [RESULT.match(line) for line in result.stdout.splitlines()]
    found = [match for match in lines if match]
    detail = (result.stdout + result.stderr).strip().replace("\n", " | ")
    if result.returncode != STATUS[case["expect"]]:
        return name, f"exit status {result.returncode}, expected {case['expect']}: {detail}"
    if case["expect"] == "error":
        return name, f"printed a distance on error: {detail}" if found else None
    if len(found) != 1:
        return name, f"no single distance line: {detail}"

    distance, x, y = (float(value) for value in found[0].groups())
    if "distance" in case and abs(distance - case["distance"]) > TOLERANCE:
        return name, f"distance {distance:.3f}, expected {case['distance']:.3f}"
    if "at" in case and max(abs(x - case["at"][0]), abs(y - case["at"][1])) > TOLERANCE:
        return name, f"at ({x:.3f}, {y:.3f}), expected ({case['at'][0]:.3f}, {case['at'][1]:.3f})"
    return name, None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    os.makedirs(BUILD, exist_ok=True)
    try:
        names = layer_names()
    except (OSError, ElementTree.ParseError) as error:
        print(f"FAIL kit layer table: {error}")
        print("0 passed, 1 failed")
        return 1

    passed = failed = 0
    for path in sorted(glob.glob(os.path.join(CASES, "*.txt"))):
        name, problem = run_case(path, names)
        if problem is None:
            print(f"PASS {name}")
            passed += 1
        else:
            print(f"FAIL {name} {problem}")
            failed += 1
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
