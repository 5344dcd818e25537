# Rule script tests on small drawn layouts

import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")
SCRATCH = tempfile.mkdtemp(prefix="pawgap-rules-")
results = {"passed": 0, "failed": 0}


def draw(name, shapes):
    """Write a GDS with rectangles given as (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(SCRATCH, name + ".gds")
    layout.write(path)
    return path


def run(path):
    done = subprocess.run([sys.executable, RULES, path], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def case(name, path, violations, text=None):
    status, output = run(path)
    expected_status = 1 if violations else 0
    summary = f"{violations} violations" if violations is not None else None
    good = status == expected_status
    if summary and summary not in output:
        good = False
    if text and text not in output:
        good = False
    results["passed" if good else "failed"] += 1
    print(f"{'ok  ' if good else 'FAIL'} {name}" + ("" if good else f": exit {status}\n{output}"))


def nplus_and_tie(gap):
    """A 1 um N+ square and a 1 um substrate tie, gap um apart"""
    return [(1, 0, 0, 0, 1, 1), (1, 0, 1 + gap, 0, 2 + gap, 1), (14, 0, 1 + gap, 0, 2 + gap, 1)]


def pair(layer, width, length, space, run):
    """A wide line and a 0.2 um neighbour of the given run beside it"""
    return [(layer, 0, 0, 0, width, length),
            (layer, 0, width + space, 0, width + space + 0.2, run)]


print("rule script tests")

# Check the tie reach on both sides of 20 um
case("N+ 15 um from a tie passes", draw("tie15", nplus_and_tie(15)), 0)
case("N+ 25 um from a tie fails", draw("tie25", nplus_and_tie(25)), 1, "LU.b")
case("N+ in a well 25 um from a tie passes",
     draw("well25", nplus_and_tie(25) + [(31, 0, -1, -1, 2, 2)]), 0)

# Check Metal1 beside a line wider than 0.3 um
case("Metal1 0.20 um beside a 0.5 um line over 5 um fails", draw("m1_fail", pair(8, 0.5, 5, 0.20, 5)), 1, "Metal1")
case("Metal1 0.30 um beside a 0.5 um line passes", draw("m1_space", pair(8, 0.5, 5, 0.30, 5)), 0)
case("Metal1 0.20 um beside a 0.28 um line passes", draw("m1_narrow", pair(8, 0.28, 5, 0.20, 5)), 0)
case("Metal1 0.20 um over a 0.8 um run passes", draw("m1_short", pair(8, 0.5, 5, 0.20, 0.8)), 0)

# Check Metal2 beside a line wider than 0.39 um
case("Metal2 0.20 um beside a 0.45 um line fails", draw("m2_fail", pair(10, 0.45, 5, 0.20, 5)), 1, "Metal2")
case("Metal2 0.30 um beside a 0.45 um line passes", draw("m2_space", pair(10, 0.45, 5, 0.30, 5)), 0)
case("Metal2 0.20 um beside a 0.38 um line passes", draw("m2_narrow", pair(10, 0.38, 5, 0.20, 5)), 0)
case("Metal2 0.20 um over a 0.9 um run passes", draw("m2_short", pair(10, 0.45, 5, 0.20, 0.9)), 0)

# Check the 10 um tier on Metal3
case("Metal3 0.5 um beside a 12 um line over 15 um fails", draw("m3_fail", pair(30, 12, 20, 0.5, 15)), 1, "0.6 um needed")
case("Metal3 0.7 um beside a 12 um line passes", draw("m3_space", pair(30, 12, 20, 0.7, 15)), 0)
case("Metal3 0.5 um beside a 9 um line passes", draw("m3_narrow", pair(30, 9, 20, 0.5, 15)), 0)
case("Metal3 0.5 um over a 9 um run passes", draw("m3_short", pair(30, 12, 20, 0.5, 9)), 0)

# Check TopMetal2
case("TopMetal2 4 um beside a 6 um line over 60 um fails", draw("tm2_fail", pair(134, 6, 70, 4, 60)), 1, "TopMetal2")
case("TopMetal2 5.5 um beside a 6 um line passes", draw("tm2_space", pair(134, 6, 70, 5.5, 60)), 0)
case("TopMetal2 4 um over a 40 um run passes", draw("tm2_short", pair(134, 6, 70, 4, 40)), 0)

# Check that a missing or garbled GDS fails
status, output = run(os.path.join(SCRATCH, "nowhere.gds"))
good = status != 0 and "cannot read" in output
results["passed" if good else "failed"] += 1
print(f"{'ok  ' if good else 'FAIL'} missing GDS fails")
garbled = os.path.join(SCRATCH, "garbled.gds")
with open(garbled, "wb") as sink:
    sink.write(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
status, output = run(garbled)
good = status != 0 and "cannot read" in output
results["passed" if good else "failed"] += 1
print(f"{'ok  ' if good else 'FAIL'} garbled GDS fails")

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
