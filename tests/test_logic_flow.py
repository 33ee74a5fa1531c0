# Counter flow bench tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gyrator import logic_flow
from gyrator.logic_flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_flow"
PLACES = {"6_corners.rpt": "reports", "6_timing.sdc": "reports", "5_2_route.json": "logs"}


def report(message):
    print(f"test_logic_flow: {message}")


def flow_run(tmp_path):
    """Lay the case reports out as the flow does, newer than a source file."""
    source = tmp_path / "fcount.sv"
    source.write_text("module fcount; endmodule\n")
    os.utime(source, (1, 1))
    for name, folder in PLACES.items():
        (tmp_path / "flow" / folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / "flow" / folder / name)
    return tmp_path / "flow", [source]


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_prints_the_worst_of_both_corners(tmp_path, capsys):
    flow, sources = flow_run(tmp_path)
    assert logic_flow.main(flow, sources) == 0
    printed = figures(capsys.readouterr().out)
    report(f"figures {printed}")
    assert printed == {"setup_slack_ns": 78.4498, "hold_slack_ns": 0.1259,
                       "route_violations": 0, "derate_pct": 5}


def drop_fast_corner(text):
    return "".join(line for line in text.splitlines(True) if "fast" not in line)


@pytest.mark.parametrize("name, edit, message", [
    pytest.param("reports/6_corners.rpt", drop_fast_corner, "lacks fast setup, fast hold", id="missing_corner"),
    pytest.param("reports/6_corners.rpt", lambda text: text + "slow recovery 12.0\n", "cannot read line",
                 id="unparsed_line"),
    pytest.param("reports/6_corners.rpt",
                 lambda text: text.replace("fast hold 0.1259", "fast hold 1000000015047466219876688855040.0000"),
                 "no hold path timed at fast", id="untimed_corner"),
    pytest.param("reports/6_timing.sdc", lambda text: text.replace("set_timing_derate -early 0.9500\n", ""),
                 "sets no derate for -early", id="late_derate_alone"),
    pytest.param("logs/5_2_route.json", lambda text: '{"detailedroute__route__wirelength": 3516}\n',
                 "no violation count", id="route_count_missing"),
])
def test_edited_report_fails(tmp_path, name, edit, message):
    flow, sources = flow_run(tmp_path)
    path = flow / name
    path.write_text(edit(path.read_text()))
    report(f"{name} edited, expecting {message!r}")
    with pytest.raises(FlowError, match=message):
        logic_flow.main(flow, sources)


def test_smallest_derate_is_read(tmp_path):
    sdc = tmp_path / "6_timing.sdc"
    sdc.write_text("set_timing_derate -early 0.9500\n"
                   "set_timing_derate -late -cell_delay 1.0500\n"
                   "set_timing_derate -late -net_delay -clock 1.0300\n"
                   "set_timing_derate -late -net_delay -data 1.0600\n"
                   "set_timing_derate -late -cell_check 1.0000\n")
    derate = logic_flow.read_derate(sdc)
    report(f"derate {derate:.3f} % from a 3 % late clock net derate")
    assert abs(derate - 3) < 1e-9


def test_stale_report_fails(tmp_path):
    flow, sources = flow_run(tmp_path)
    os.utime(flow / "reports" / "6_corners.rpt", (0, 0))
    with pytest.raises(FlowError, match="older than fcount.sv"):
        logic_flow.main(flow, sources)


def test_command_exits_non_zero_without_a_flow_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gyrator.logic_flow", "--flow", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    report(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "missing; run make logic-flow" in result.stderr
    assert "=" not in result.stdout
