# Test-mode bench

import os
import re
import subprocess
import sys
from pathlib import Path

from gyrator import measure, script
from gyrator.measure import MeasureError
from gyrator.post import read_sweep, real_vector, ac_response

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 1800
BLOCKS = ["mrc", "wbuf", "cdba", "gyrator_core", "bias", "outamp", "vcmdrv", "testmode", "lvlshift", "slicer", "counter_rail", "bpf"]
F_CLK = 10e6
PERIODS = 8

# Let a band-edge measure fail, as may_fail does in signoff. A band edge can fall outside the sweep
# during the VB bisection, and the search then counts that sweep as f0 below 500 kHz.
EXPECTED_FAILURE = re.compile(r"\s*Error: measure\s+f_edge_(lo|hi)\s")


def spiceinit(folder):
    """One thread a run, and the kit's compiled device models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlist_head(title):
    """Models and corner from signoff, the core as signoff gives it, then the other blocks."""
    head = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    head += [f".include {ROOT / 'circuits' / (block + '.spice')}" for block in BLOCKS]
    head.append((ROOT / "benches" / "common" / "fixture.inc").read_text())
    return "\n".join(head)


def run_spice(folder, name, text):
    """Run a deck in batch mode, keep its log beside it and return what ngspice printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"ngspice: running {deck}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*Error", line) and not EXPECTED_FAILURE.match(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck}: {errors[:1]}; see {name}.log")
    return result.stdout


def search_deck():
    common = ROOT / "benches" / "common"
    search = (common / "vbsearch.inc").read_text()
    search = search.replace(".include center.inc", (common / "center.inc").read_text())
    return netlist_head("Test mode: VB for 500 kHz and the AC f0") + f"""
Vin src 0 dc {{vdd/2}} ac 1
Rsrc src in 100
Ven en 0 {{vdd}}
Vtest test 0 0
.control
{search}
ac dec 200 200k 2meg
set wr_singlescale
set wr_vecnames
wrdata testmode_ac.txt v(out) v(in)
.endc
.end
"""


def counter_deck(vb, vddl):
    counter = (ROOT / "circuits" / "fcount_a.spice").read_text()
    counter = counter.replace("$ROOT/build/logic/fcount.vvp", "./fcount.vvp")
    return netlist_head("Test mode: oscillation counted against a 10 MHz clock") + counter + f"""
XF clk rst_n enl testl osc code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddl 0 fcount_a
* Keep IN driven so that Cs closes the loop, and raise TEST at 2 us
Vin src 0 dc {{vdd/2}}
Rsrc src in 100
Ven en 0 {{vdd}}
Vtest test_s 0 pwl(0 0 2u 0 2.01u {{vdd}})
Rtest test_s test 1k
Vclk clk_s 0 pulse(0 {{vddl}} 0 2n 2n 48n 100n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 0.5u 0 0.51u {{vddl}})
Rrst rst_s rst_n 50
* Delay VALID by about 0.4 us, so that the run ends once the code under it has settled
Rvd valid valid_late 100k
Cvd valid_late 0 2p
.control
alter vvb dc = {vb}
stop when v(valid_late) > {0.8 * vddl:.4g}
* Step at most 20 ns. The 10 MHz clock's edges are breakpoints, so the count is as with 10 ns steps.
tran 10n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata testmode_code.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(out)
.endc
.end
"""


def final_code(path, vddl):
    record = read_sweep(path, "time")
    bits = [real_vector(record, f"v(code{bit})")[-1] > vddl / 2 for bit in range(10)]
    if real_vector(record, "v(valid)")[-1] < vddl / 2:
        raise MeasureError("VALID is low at the end of the run: no code was counted")
    return sum(int(bit) << position for position, bit in enumerate(bits))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    spiceinit(folder)
    vvp = ROOT / "build" / "logic" / "fcount.vvp"
    if not vvp.exists():
        raise MeasureError(f"{vvp} is missing; run make logic")
    link = folder / "fcount.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)

    out = run_spice(folder, "testmode_search", search_deck())
    found = re.findall(r"^vb500_v = (\S+)", out, re.M)
    if not found:
        raise MeasureError("the VB search printed no vb500_v")
    vb = float(found[-1])
    f_ac = measure.peak_response(*ac_response(str(folder / "testmode_ac.txt"), "v(out)", "v(in)")).f0

    run_spice(folder, "testmode_counter", counter_deck(vb, vddl))
    code = final_code(str(folder / "testmode_code.txt"), vddl)
    error = measure.code_error_pct(code, F_CLK, f_ac, PERIODS)
    script.print_figures({
        "vb500_v": f"{vb:.6g}",
        "f_ac_khz": f"{f_ac / 1e3:.6g}",
        "code": code,
        "f_code_khz": f"{PERIODS * F_CLK / code / 1e3:.6g}",
        "code_error_pct": f"{error:.6g}",
    })
    return 0


if __name__ == "__main__":
    script.run_main("testmode", main, (MeasureError, KeyError, OSError, subprocess.TimeoutExpired))
