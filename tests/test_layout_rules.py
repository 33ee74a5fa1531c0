# Layout rule script tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules"
FIGURES = ("lu_b_violations", "wide_spacing_violations")


def report(message):
    print(f"test_layout_rules: {message}")


def read_cases(path):
    cases = {}
    case = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{path.name}:{number}"
        if words[0] == "case" and len(words) == 2:
            case = cases.setdefault(words[1], {"expect": {}, "boxes": []})
        elif case is None:
            raise ValueError(f"{where}: line before the first case")
        elif words == ["expect", "fail"]:
            case["expect"] = None
        elif words[0] == "expect" and len(words) == 3 and words[1] in FIGURES:
            case["expect"][words[1]] = int(words[2])
        elif len(words) == 5 and "/" in words[0]:
            layer, datatype = (int(part) for part in words[0].split("/"))
            case["boxes"].append(((layer, datatype), [float(value) for value in words[1:]]))
        else:
            raise ValueError(f"{where}: cannot parse {line!r}")
    return cases


def all_cases():
    found = []
    for path in sorted(CASES.glob("*.txt")):
        found += [pytest.param(name, case, id=name) for name, case in read_cases(path).items()]
    return found


def write_gds(path, boxes, cell_name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return layout


def run_rules(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES), result.stdout
    return {name: int(value) for name, value in (line.split(" = ") for line in lines)}


# Geometry cases
@pytest.mark.parametrize("name, case", all_cases())
def test_case(name, case, tmp_path):
    gds = tmp_path / f"{name}.gds"
    write_gds(gds, case["boxes"])
    result = run_rules(gds)

    if case["expect"] is None:
        report(f"{name}: expect failure, exit {result.returncode}")
        assert result.returncode != 0
        assert "rules.py:" in result.stderr
        return

    found = figures(result)
    report(f"{name}: {found}")
    assert set(case["expect"]) == set(FIGURES), f"{name} must expect both figures"
    assert found == case["expect"]


def test_cases_present():
    names = [param.id for param in all_cases()]
    report(f"{len(names)} cases")
    assert len(names) == len(set(names))
    assert {"tie_21um", "tie_19um", "m1_run_1um", "tm2_space_4um", "no_activ"} <= set(names)


# Hierarchy and cell selection
def test_child_cell_instances(tmp_path):
    gds = tmp_path / "hierarchy.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("NPLUS")
    child.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 0.5, 1))
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(14, 0)).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
    for x in (10, 40):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    layout.write(str(gds))

    found = figures(run_rules(gds))
    report(f"child cell placed near and far: {found}")
    assert found == {"lu_b_violations": 1, "wide_spacing_violations": 0}


def test_named_cell(tmp_path):
    gds = tmp_path / "two_tops.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name, x in (("NEAR", 20), ("FAR", 22)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
        cell.shapes(layout.layer(14, 0)).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(x, 0, x + 0.5, 1))
    layout.write(str(gds))

    report("two top cells, none named")
    assert run_rules(gds).returncode != 0
    for name, count in (("NEAR", 0), ("FAR", 1)):
        found = figures(run_rules(gds, name))
        report(f"cell {name}: {found}")
        assert found["lu_b_violations"] == count


# Failures
def test_missing_file(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    report(f"missing file: exit {result.returncode}")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_cell(tmp_path):
    gds = tmp_path / "tie.gds"
    write_gds(gds, [((1, 0), [0, 0, 1, 1]), ((14, 0), [-0.2, -0.2, 1.2, 1.2])])
    result = run_rules(gds, "nocell")
    report(f"missing cell: exit {result.returncode}")
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr


def test_not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    result = run_rules(path)
    report(f"unreadable file: exit {result.returncode}")
    assert result.returncode != 0
    assert "rules.py:" in result.stderr


def test_no_arguments():
    result = run_rules()
    report(f"no arguments: exit {result.returncode}")
    assert result.returncode != 0
