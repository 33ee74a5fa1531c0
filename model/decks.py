# Model decks

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "bpf.spice"
FIXTURE = ROOT / "benches" / "common" / "fixture.inc"

# Inner nets of the top brought out as ports of its opened copy
OPEN_PORTS = ["a", "b", "c", "vcm", "w1", "w2", "w3", "p2", "n2", "p3", "n3"]

# Resonator passives, known by the nets they join
PASSIVE_DEVICES = {"cap_cmim": 2, "rppd": 3, "rhigh": 3, "rsil": 3}
PASSIVE_ROLES = {frozenset(["in", "a"]): "cs", frozenset(["b", "vcm"]): "r",
                 frozenset(["c", "cz"]): "rz", frozenset(["cz", "vss"]): "c"}
RESONATOR_NETS = {"a", "b", "c", "cz"}

# Ports of the gyrator cells that get an ammeter in the opened top
METERED = {"mrc": ["v1", "outa", "outb"], "gyrator_core": ["a_sense", "b_sense"]}

# Sources that hold nodes A, B and C, and the w nodes' test currents
HELD = {"a": "vha", "b": "vhb", "c": "vhc"}
W_TESTS = {"w1": "iw1", "w2": "iw2", "w3": "iw3"}

# Frequencies of every block sweep
SWEEP = "lin 5 20k 4.02meg"

# Held-node currents copied onto voltages by noiseless CCVSs, since .noise takes only a voltage
# as its output; the sums give the real parts of the cross-spectra
SENSES = {"a": ("vha", 1), "b": ("vhb", 1), "c": ("vhc", 1), "nb": ("vhb", -1), "nc": ("vhc", -1)}
NOISE_OUTPUTS = {"a": "v(s_a)", "b": "v(s_b)", "c": "v(s_c)", "ab": "v(s_a, s_nb)",
                 "ac": "v(s_a, s_nc)", "bc": "v(s_b, s_nc)", "out": "v(out)"}
NOISE_SWEEP = "dec 20 100k 4meg"
NOISE_VECTORS = " onoise_spectrum inoise_spectrum onoise_total inoise_total"

# Half-span and step of the DC sweeps of each held node about VCM, in V. Each DC point costs
# about as much as a whole AC sweep, and 20 mV steps give the THD of 10 mV steps within 0.01 dB.
DC_SPAN = 0.2
DC_STEP = 0.02

# Whole-filter tone runs: periods simulated and time steps per period
TONE_PERIODS = 25
TONE_STEPS = 200


class DeckError(ValueError):
    """The top netlist cannot be opened as the model expects."""


def cell_ports(name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise DeckError(f"circuits/{name}.spice holds no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word]


def top_body(text):
    """Ports and body lines of the top subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ims)^\.subckt\s+bpf\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise DeckError("circuits/bpf.spice holds no subcircuit bpf")
    return match[1].split(), match[2].splitlines()


def device_of(words):
    return next((word for word in words[1:] if word.lower() in PASSIVE_DEVICES), None)


def split_passives(body):
    """The body lines less the resonator passives, and those passives by role."""
    kept, passives = [], {}
    for line in body:
        words = line.split()
        device = words[0].upper().startswith("X") and device_of(words) if words else None
        if not device:
            kept.append(line)
            continue
        nets = words[1:3]
        if not RESONATOR_NETS & set(nets):
            kept.append(line)
            continue
        role = PASSIVE_ROLES.get(frozenset(nets))
        if role is None:
            raise DeckError(f"resonator passive {words[0]} on {' '.join(nets)} has no place in the model")
        passives.setdefault(role, []).append(line)
    missing = sorted(set(PASSIVE_ROLES.values()) - set(passives))
    if missing:
        raise DeckError(f"circuits/bpf.spice lacks the resonator passives {', '.join(missing)}")
    return kept, passives


def add_meters(body):
    """Each metered port of a gyrator cell reaches its net through a 0 V source."""
    ports = {cell: cell_ports(cell) for cell in METERED}
    lines, meters = [], []
    for line in body:
        words = line.split()
        cell = next((word for word in words[1:] if word.lower() in METERED), None) if words and words[0][0] in "xX" else None
        if cell is None:
            lines.append(line)
            continue
        instance = words[0].lower()
        nets = words[1:words.index(cell)]
        for port in METERED[cell.lower()]:
            position = ports[cell.lower()].index(port)
            meter = f"vm_{instance}_{port}"
            meters.append(f"{meter} {nets[position]} {nets[position]}_{instance} 0")
            nets[position] = f"{nets[position]}_{instance}"
        lines.append(" ".join([words[0], *nets, *words[1 + len(nets):]]))
    return lines + meters


def open_top(text):
    """The top held open: resonator passives out, gyrator ports metered, inner nets as ports."""
    ports, body = top_body(text)
    kept, passives = split_passives(body)
    lines = [f".subckt bpf_open {' '.join(ports + OPEN_PORTS)}", *add_meters(kept), ".ends bpf_open"]
    return "\n".join(lines), passives


def passive_tests(passives, bias):
    """Each resonator passive alone, its first net driven and the rest grounded."""
    lines, sources = [], {}
    for role, devices in sorted(passives.items()):
        for line in devices:
            words = line.split()
            count = PASSIVE_DEVICES[device_of(words).lower()]
            name = f"{role}_{words[0].lower()}"
            lines.append(" ".join([f"xt_{name}", f"t_{name}"] + ["0"] * (count - 1) + words[1 + count:]))
            lines.append(f"vt_{name} t_{name} 0 dc {bias} ac 1")
            sources.setdefault(role, []).append(f"vt_{name}")
    return lines, sources


def fixture(extra_ports, cell):
    """The benches' supplies, reference and loads around the filter instance given."""
    text = FIXTURE.read_text()
    text, count = re.subn(r"(?m)^(X1 .*) bpf$", lambda match: f"{match[1]} {extra_ports} {cell}".replace("  ", " "), text)
    if count != 1:
        raise DeckError("benches/common/fixture.inc no longer holds the line X1 ... bpf")
    return text


def inputs(ac, tone=None):
    sine = f" sin({{vdd/2}} {tone[0]:.9g} {tone[1]:.9g})" if tone else ""
    return [f"Vin src 0 dc {{vdd/2}} ac {ac}{sine}", "Rsrc src in 100", "Ven en 0 {vdd}", "Vtest test 0 0"]


def blocks_circuit(header, netlist, title, senses=False):
    subckt, passives = open_top(TOP.read_text())
    tests, sources = passive_tests(passives, "{vdd/2}")
    held = [f"{source} {node} 0 dc {{vdd/2}} ac 0" for node, source in HELD.items()]
    currents = [f"{source} 0 {node} dc 0 ac 0" for node, source in W_TESTS.items()]
    if senses:
        held += [f"hs_{name} s_{name} 0 {source} {gain}" for name, (source, gain) in SENSES.items()]
    text = "\n".join([title, f".include {header}", f".include {netlist}", subckt,
                      fixture(" ".join(OPEN_PORTS), "bpf_open"), *inputs(0), *held, *currents, *tests])
    return text, sources


def noise_lines(path_of, indent=""):
    """One .noise for each output, each spectrum written to the file that path_of names."""
    lines = [f"{indent}* each spectrum is in the plot before its integrated noise"]
    for name, output in NOISE_OUTPUTS.items():
        lines += [f"{indent}noise {output} vin {NOISE_SWEEP}", f"{indent}setplot previous",
                  f"{indent}set name = \"{path_of(name)}\"", f"{indent}wrdata $name onoise_spectrum",
                  f"{indent}destroy all"]
    return lines


def dc_sweep_lines(path_of, vcm, indent=""):
    """One DC sweep of each held node about VCM, the node set back to VCM after it."""
    currents = " ".join(f"i({source})" for source in HELD.values())
    lines = []
    for node, source in HELD.items():
        lines += [f"{indent}dc {source} {vcm - DC_SPAN:.9g} {vcm + DC_SPAN + DC_STEP / 2:.9g} {DC_STEP:g}",
                  f"{indent}set name = \"{path_of(node)}\"", f"{indent}wrdata $name {currents} v(out)",
                  f"{indent}alter {source} dc = {vcm:.9g}"]
    return lines


def held_sweep_lines(path_of, indent=""):
    """One AC sweep for each held node, driven alone."""
    lines = []
    for node, source in HELD.items():
        lines += [f"{indent}alter {source} acmag = 1", f"{indent}ac {SWEEP}",
                  f"{indent}wrdata {path_of(node)} {' '.join(probes())}", f"{indent}alter {source} acmag = 0"]
    return lines


def probes():
    """Node voltages and meter currents written after each block sweep."""
    names = ["v(w1)", "v(w2)", "v(w3)", "v(out)", "v(p2)", "v(n2)", "v(p3)", "v(n3)"]
    names += [f"i({source})" for source in HELD.values()]
    body = top_body(TOP.read_text())[1]
    for line in add_meters(split_passives(body)[0]):
        if line.startswith("vm_"):
            names.append(f"i(v.x1.{line.split()[0]})")
    return names


def operating_point_deck(header, netlist, vb):
    """One operating point of the held blocks, written whole so that the sweep can start from it."""
    text, _ = blocks_circuit(header, netlist, "Model blocks: operating point for the nodesets")
    control = [".control", f"alter vvb dc = {vb:.9g}", "op",
               "* hold A, B and C at the VCM that the bias block gives, and solve again",
               "let vcm_dc = v(vcm)", *[f"alter {source} dc = $&vcm_dc" for source in HELD.values()], "op",
               "set filetype=ascii", "write model_op.raw all", "print v(vcm)", ".endc", ".end"]
    return text + "\n" + "\n".join(control) + "\n"


def blocks_deck(header, netlist, vb_values, vcm, nodesets, folder, noise=False):
    """Gyrator blocks held at VCM on nodes A, B and C, swept over VB in one run, with their noise
    and DC sweeps if asked."""
    text, sources = blocks_circuit(header, netlist, "Model blocks: the gyrator held at nodes A, B and C", noise)
    text = text.replace(" dc {vdd/2} ac 0", f" dc {vcm:.9g} ac 0")
    values = " ".join(f"{vb:.9g}" for vb in vb_values)
    passive_currents = " ".join(f"i({source})" for group in sources.values() for source in group)
    lines = [
        text,
        *nodesets,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* vectors made before the first analysis stay visible in every plot",
        f"compose vb_list values {values}",
        "let k = 0",
        "let vb_k = 0",
        "",
        "* keep only what is written, since each sweep's plot stays in memory until destroyed; a",
        "* .noise under a save list runs only when its own vectors are on the list",
        f"save {' '.join(probes())} {passive_currents}{NOISE_VECTORS if noise else ''}",
        "",
        "* resonator passives, each on its own source",
        f"ac {SWEEP}",
        f"wrdata {folder}/passives.txt {passive_currents}",
        "",
        "* w output impedances at the middle of the VB range",
        f"alter vvb dc = {vb_values[len(vb_values) // 2]:.9g}",
    ]
    for node, source in W_TESTS.items():
        lines += [f"alter {source} acmag = 1", f"ac {SWEEP}", f"wrdata {folder}/z{node}.txt v({node})",
                  f"alter {source} acmag = 0"]
    lines += [
        "",
        "* one sweep for each held node at each VB",
        f"while k < {len(vb_values)}",
        "  let vb_k = vb_list[k]",
        "  alter vvb dc = $&vb_k",
    ]
    for node, source in HELD.items():
        lines += [
            f"  alter {source} acmag = 1",
            f"  ac {SWEEP}",
            f"  set name = \"{folder}/{node}_{{$&k}}.txt\"",
            f"  wrdata $name {' '.join(probes())}",
            f"  alter {source} acmag = 0",
        ]
    if noise:
        lines += noise_lines(lambda name: f"{folder}/noise_{{$&k}}_{name}.txt", "  ")
        lines += dc_sweep_lines(lambda node: f"{folder}/dc_{node}_{{$&k}}.txt", vcm, "  ")
    lines += ["  destroy all", "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_deck(header, netlist, vb, vcm, nodesets, folder, tag):
    """Held-node sweeps, noise and DC sweeps of the gyrator blocks at one VB."""
    text, _ = blocks_circuit(header, netlist, "Model point: the gyrator held at nodes A, B and C", senses=True)
    text = text.replace(" dc {vdd/2} ac 0", f" dc {vcm:.9g} ac 0")
    lines = [text, *nodesets, ".control", "set wr_singlescale", "set wr_vecnames", f"alter vvb dc = {vb:.9g}", ""]
    lines += held_sweep_lines(lambda node: f"{folder}/{node}_{tag}.txt")
    lines += ["destroy all", ""]
    lines += noise_lines(lambda name: f"{folder}/noise_{tag}_{name}.txt")
    lines += ["", "* DC sweeps last, each about VCM"]
    lines += dc_sweep_lines(lambda node: f"{folder}/dc_{node}_{tag}.txt", vcm)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def filter_deck(header, netlist, vb_values, bands, nodesets, folder, noise=False):
    """The whole filter's AC response at each VB given, each over its own band, with its output noise if asked."""
    lines = ["Model check: the whole filter's AC response", f".include {header}", f".include {netlist}",
             f".include {TOP}", FIXTURE.read_text(), *inputs(1), *nodesets,
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (vb, (start, stop)) in enumerate(zip(vb_values, bands)):
        lines += [f"alter vvb dc = {vb:.9g}", f"ac dec 200 {start:.6g} {stop:.6g}",
                  f"wrdata {folder}/filter_{index}.txt v(out) v(in)"]
        if noise:
            lines += [f"noise v(out) vin dec 200 {start:.6g} {stop:.6g}", "setplot previous",
                      f"wrdata {folder}/filter_noise_{index}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def tone_deck(header, netlist, vb, f, peak, nodesets, path):
    """The whole filter in transient at one VB with a tone of the peak amplitude at IN."""
    lines = [f"Model check: the whole filter with a {2e3 * peak:.0f} mVpp tone at {f / 1e3:.6g} kHz",
             f".include {header}", f".include {netlist}", f".include {TOP}", FIXTURE.read_text(),
             *inputs(1, (peak, f)), *nodesets, ".control", "set wr_singlescale", "set wr_vecnames",
             f"alter vvb dc = {vb:.9g}", f"tran {1 / (TONE_STEPS * f):.6g} {TONE_PERIODS / f:.6g} 0 {1 / (TONE_STEPS * f):.6g}",
             f"wrdata {path} v(out) v(in)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_raw_nodes(text):
    """Circuit node voltages of an ASCII raw file of one operating point."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values = [float(token) for line in lines[lines.index("Values:") + 1:] for token in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise DeckError(f"unreadable operating point: {error}") from None
    if len(values) != count + 1:
        raise DeckError(f"operating point holds {len(values) - 1} values for {count} names")
    return {name: value for name, value in zip(names, values[1:])
            if name.startswith("v(") and "#" not in name and not name.startswith("v(n.")}


def filter_nodes(nodes):
    """The held operating point named as in the whole filter, less the nets that only the opened top has."""
    split = {line.split()[2].lower() for line in add_meters(split_passives(top_body(TOP.read_text())[1])[0])
             if line.startswith("vm_")}
    named = {}
    for name, value in nodes.items():
        net = name[2:-1]
        if net.startswith(("t_", "xt_")) or net.removeprefix("x1.") in split:
            continue
        named[f"v(x1.{net})" if net in OPEN_PORTS else name] = value
    return named


def nodesets(nodes):
    """Nodesets at an operating point found before, so that each sweep's Newton starts beside it."""
    return [f".nodeset {name}={value:.9g}" for name, value in nodes.items()]
