# Tests of the counter's logic bench script

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gyrator import logic_bench
from gyrator.logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
GOOD_RUN = """fcount_tb: reset with EN, TEST and OSC unknown (cycle 0, failures 0, unknown outputs 0)
cycles_checked = 1200
codes_checked = 9
failures = 0
unknown_outputs = 0
"""


def report(message):
    print(f"test_logic_bench: {message}")


def fake_tools(folder, iverilog_exit=0, vvp_text=GOOD_RUN, vvp_exit=0):
    """An iverilog that writes an empty image and a vvp that prints vvp_text, on a PATH of their own."""
    tools = folder / "tools"
    tools.mkdir()
    (folder / "vvp_text.txt").write_text(vvp_text)
    (tools / "iverilog").write_text(
        "#!/bin/sh\n"
        "while [ $# -gt 0 ]; do if [ \"$1\" = -o ]; then : > \"$2\"; fi; shift; done\n"
        f"exit {iverilog_exit}\n")
    (tools / "vvp").write_text(f"#!/bin/sh\n/bin/cat {folder / 'vvp_text.txt'}\nexit {vvp_exit}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    return tools


def run_bench(folder, path):
    run_folder = folder / "run"
    environment = dict(os.environ, PATH=str(path), SIGNOFF_DIR=str(run_folder))
    result = subprocess.run([sys.executable, "-m", "gyrator.logic_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    report(f"exit code {result.returncode}, figures {figures}")
    return result, figures


def test_figures_pass_through_with_their_counts(tmp_path):
    text = GOOD_RUN.replace("failures = 0", "failures = 3").replace("unknown_outputs = 0", "unknown_outputs = 7")
    result, figures = run_bench(tmp_path, fake_tools(tmp_path, vvp_text=text))
    assert result.returncode == 0
    assert figures["failures"] == "3" and figures["unknown_outputs"] == "7"


def test_progress_goes_to_the_log_and_figures_only_once(tmp_path):
    result, figures = run_bench(tmp_path, fake_tools(tmp_path))
    assert result.returncode == 0
    assert "fcount_tb: reset" in result.stderr
    assert "failures = " not in result.stderr
    assert result.stdout.count("failures = ") == 1


def test_missing_icarus_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result, figures = run_bench(tmp_path, empty)
    assert result.returncode != 0 and not figures
    assert "iverilog" in result.stderr


def test_compile_failure_fails(tmp_path):
    result, figures = run_bench(tmp_path, fake_tools(tmp_path, iverilog_exit=1))
    assert result.returncode != 0 and not figures
    assert "iverilog failed" in result.stderr


def test_crashed_run_fails_even_with_its_figures(tmp_path):
    result, figures = run_bench(tmp_path, fake_tools(tmp_path, vvp_exit=1))
    assert result.returncode != 0 and not figures
    assert "vvp failed" in result.stderr


@pytest.mark.parametrize("name", ["failures", "unknown_outputs"])
def test_missing_figure_line_fails(tmp_path, name):
    text = "".join(line + "\n" for line in GOOD_RUN.splitlines() if not line.startswith(name + " "))
    result, figures = run_bench(tmp_path, fake_tools(tmp_path, vvp_text=text))
    assert result.returncode != 0 and not figures
    assert f"printed {name} 0 times" in result.stderr


def test_missing_signoff_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "gyrator.logic_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and " = " not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("text", [
    GOOD_RUN + "failures = 0\n",
    GOOD_RUN.replace("failures = 0", "failures = x"),
    GOOD_RUN.replace("failures = 0", "failures = -1"),
    GOOD_RUN.replace("unknown_outputs = 0", "unknown_outputs = 0.5"),
    GOOD_RUN.replace("cycles_checked = 1200", "cycles_checked = 0"),
    GOOD_RUN.replace("codes_checked = 9", "codes_checked = 0"),
    "",
])
def test_repeated_garbled_or_empty_figures_fail(text):
    with pytest.raises(BenchError):
        logic_bench.read_figures(text)


def test_read_figures_reads_each_count():
    figures = logic_bench.read_figures(GOOD_RUN.replace("unknown_outputs = 0", "unknown_outputs = 12"))
    assert figures == {"failures": 0, "unknown_outputs": 12, "cycles_checked": 1200, "codes_checked": 9}
