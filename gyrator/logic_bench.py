# Counter logic bench

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from gyrator import script

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/fcount_tb.sv", "rtl/fcount_model.sv", "rtl/fcount.sv"]
TOP = "fcount_tb"
FIGURES = ["failures", "unknown_outputs", "cycles_checked", "codes_checked"]
FIGURE_LINE = re.compile(r"^\w+ = ")

# End a hung vvp. The bench stops itself after a fixed number of clock cycles, well within this.
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def report(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH; the bench needs Icarus Verilog")
    return path


def compile_bench(folder):
    image = folder / "fcount_tb.vvp"
    if image.exists():
        image.unlink()
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    report("compiling " + " ".join(SOURCES))
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.stdout or result.stderr:
        sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed with exit code {result.returncode}; see compile.log")
    return image


def run_bench(image, folder):
    """Run vvp, pass its progress on as it comes, and return all it printed."""
    report(f"running {image.name}")
    process = subprocess.Popen([tool("vvp"), "-n", str(image)], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    timer = threading.Timer(TIMEOUT_S, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if not FIGURE_LINE.match(line):
                sys.stderr.write(line)
                sys.stderr.flush()
        process.wait()
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
    text = "".join(lines)
    (folder / "logic_bench.log").write_text(text)
    if timed_out:
        raise BenchError(f"vvp was stopped after {TIMEOUT_S} s; see logic_bench.log")
    if process.returncode != 0:
        raise BenchError(f"vvp failed with exit code {process.returncode}; see logic_bench.log")
    return text


def read_figures(text):
    """The bench's figures, each printed exactly once as a whole number."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the bench printed {name} {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"the bench printed {name} as '{found[0]}', not a count")
        figures[name] = int(found[0])
    if figures["cycles_checked"] == 0 or figures["codes_checked"] == 0:
        raise BenchError("the bench checked no cycle or no code")
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    image = compile_bench(folder)
    figures = read_figures(run_bench(image, folder))
    script.print_figures(figures)
    return 0


if __name__ == "__main__":
    script.run_main("logic_bench", main, (BenchError, OSError, subprocess.TimeoutExpired))
