"""Block simulations behind the model"""

import os
import re
import string
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from narif import measure, post
from narif.measure import MeasureError
from narif.model import fit

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "model"
OSDI = ROOT / "build" / "model" / "narif_biquad.osdi"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The tanh is fitted over twice the full-scale peak (+-100 mV differential), where its slope stays
# within 0.5% of the small-signal Gm. A wider span trades the corner for the saturation current.
FIT_SPAN = 0.1
SWEEP_SPAN = 0.4
SWEEP_STEP = 0.005
CAP_FREQ = 100e3
BANK_FREQ = 25e3
ADC_LOAD = 0.25e-12
SOURCE_RESISTANCE = 1e3
VCM = 0.4

OTA_PORTS = {"inputs": slice(0, 2), "outputs": slice(2, 4)}
CAPACITORS = {"cap_cmim", "cparasitic"}
ARRAY = "caps"
BANK_STATES = {"on": ("high", "0"), "off": ("0", "high")}

ERROR_LINE = re.compile(
    r"^\s*(error\b|.*simulation interrupted|.*doanalyses:|.*run simulation\(s\) aborted"
    r"|.*timestep too small)",
    re.IGNORECASE,
)


class SimulationError(MeasureError):
    """An ngspice run failed or left no result."""


@dataclass
class Setup:
    """Where and at which corner the block decks run."""

    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    environment: dict = field(default_factory=dict)


@dataclass
class Parameters:
    gm: float
    vlim: float
    rout: float
    c1: float
    c2: float
    c1bank: float = 0.0
    c2bank: float = 0.0
    fsel: int = 0

    @classmethod
    def from_cell(cls, cell, totals, added):
        """Parameters of one transconductor's fit on the node totals and the banks' capacitance."""
        return cls(
            gm=cell["gm"],
            vlim=cell["vlim"],
            rout=cell["rout"],
            c1=totals["node1"],
            c2=totals["node2"],
            c1bank=added["node1"],
            c2bank=added["node2"],
        )

    def model_card(self, name):
        return (
            f".model {name} narif_biquad gm={self.gm:.6e} vlim={self.vlim:.6e} "
            f"rout={self.rout:.6e} c1={self.c1:.6e} c2={self.c2:.6e} "
            f"c1bank={self.c1bank:.6e} c2bank={self.c2bank:.6e} fsel={self.fsel:d}"
        )


def say(message):
    print(f"model: {message}", flush=True)


def absolute_includes(text):
    """Inline included files that use $ROOT, and make the project's relative paths absolute."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\.include|\.lib)\s+(\S+)(.*)$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(2).replace("$ROOT", str(ROOT)))
        if not path.is_absolute() and (ROOT / path).exists():
            path = ROOT / path
        if match.group(1).lower() == ".include" and path.is_file() and "$ROOT" in path.read_text():
            lines.append(f"* from {path}")
            lines.append(absolute_includes(path.read_text().replace("$ROOT", str(ROOT))))
            continue
        lines.append(f"{match.group(1)} {path}{match.group(3)}")
    return "\n".join(lines)


def compose(template, values):
    text = (DECKS / template).read_text()
    text = string.Template(text).safe_substitute({"ROOT": str(ROOT), **values})
    return absolute_includes(text) + "\n"


def run(setup, stem, text):
    """Run one deck in the setup's folder and fail on any ngspice error."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    deck = setup.folder / f"{stem}.sp"
    log = setup.folder / f"{stem}.log"
    deck.write_text(text)
    say(f"{stem} at {setup.corner}")
    started, cpu = time.time(), os.times()
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=setup.folder,
            stdout=output,
            stderr=subprocess.STDOUT,
            env={**os.environ, **setup.environment},
        )
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{stem} at {setup.corner}: {detail} (see {log})")
    cpu_seconds = os.times().children_user - cpu.children_user
    say(f"{stem} done in {time.time() - started:.0f} s, {cpu_seconds:.0f} s of CPU")


def search(setup):
    """The code that the .ac search lands on, and the transistors' -3 dB frequencies there, fsel low and high."""
    values = {"HEADER": setup.header, "NETLIST": setup.netlist, "STDCELLS": STDCELLS}
    run(setup, "search", compose("search.sp", values))
    return read_search(setup.folder, setup.vdd)


def read_search(folder, vdd):
    code = post.code_from_levels(post.read_pairs(folder / "search_code.txt"), vdd)
    corners = []
    for name in ("search_ac.txt", "search_ac_fsel.txt"):
        freq, (response,) = post.read_table(folder / name, 1, complex_values=True)
        corners.append(measure.corner_frequency(freq, response))
    return code, corners[0], corners[1]


def transconductor(setup, codes):
    """Tanh fit, output resistance and terminal capacitances per side at each code."""
    values = {
        "HEADER": setup.header,
        "NETLIST": setup.netlist,
        "CODE": codes[0],
        "CODES": " ".join(str(code) for code in codes),
        "SPAN": f"{SWEEP_SPAN:g}",
        "STEP": f"{SWEEP_STEP:g}",
    }
    run(setup, "ota", compose("ota.sp", values))
    return {code: read_transconductor(setup.folder, code) for code in codes}


def read_transconductor(folder, code):
    voltage, (current,) = post.read_table(folder / f"ota_dc_c{code}.txt", 1)
    gm, vlim, residual = fit.tanh_fit(voltage, current, FIT_SPAN)
    freq, (output, inputs) = post.read_table(folder / f"ota_ac_c{code}.txt", 2, complex_values=True)
    output_conductance, _ = fit.admittance_at(freq, output, freq[0])
    _, output_capacitance = fit.admittance_at(freq, output, CAP_FREQ)
    _, input_capacitance = fit.admittance_at(freq, inputs, CAP_FREQ)
    return {
        "gm": gm,
        "vlim": vlim,
        "fit_residual": residual,
        "rout": fit.resistance(output_conductance),
        "cout": output_capacitance,
        "cin": input_capacitance,
    }


def drive_lines(tag):
    """Differential AC sources on one node pair, at vcm."""
    return [f"V{tag}_p {tag}_p 0 dc {VCM} ac 0.5", f"V{tag}_n {tag}_n 0 dc {VCM} ac 0.5 180", ""]


def admittance_control(pairs, output):
    """The control block that writes each driven pair's admittance."""
    admittances = " ".join(f"y_{tag}" for tag in pairs)
    lines = [".control", "set num_threads=1", "ac dec 10 10k 1meg"]
    lines += [f"let y_{tag} = -i(v{tag}_p) / 0.5" for tag in pairs]
    return lines + [f"wrdata {output} {admittances}", ".endc", ".end", ""]


def pair_capacitance(setup, stem, deck, pairs):
    """Run a deck of driven node pairs and read the capacitance per side of each."""
    run(setup, stem, deck)
    freq, admittances = post.read_table(setup.folder / f"{stem}.txt", len(pairs), complex_values=True)
    return {
        tag: fit.admittance_at(freq, admittance, CAP_FREQ)[1] for tag, admittance in zip(pairs, admittances)
    }


def capacitor_deck(setup, netlist, subckt, pairs):
    """A deck of the subcircuit's capacitors alone, one copy for each differential node pair."""
    text = netlist.read_text()
    instances = fit.instances(text, subckt, CAPACITORS)
    if not instances:
        raise MeasureError(f"{netlist.name}: no capacitor in {subckt}")
    lines = [f"Narif {subckt} capacitors for the model", f".include {setup.header}", ""]
    for tag, (positive, negative) in pairs.items():
        lines.append(f"* {positive} and {negative} driven, every other node grounded")
        for name, nodes, model, parameters in instances:
            names = {positive: f"{tag}_p", negative: f"{tag}_n"}
            mapped = [names.get(node, "0") for node in nodes]
            lines.append(f"{name}_{tag} {' '.join(mapped)} {model} {parameters}")
        lines += drive_lines(tag)
    lines += admittance_control(pairs, f"{subckt}_caps.txt")
    return "\n".join(lines)


def node_capacitance(setup, netlist, subckt, pairs):
    """Capacitance per side of each differential node pair, from the subcircuit's own capacitors."""
    return pair_capacitance(setup, f"{subckt}_caps", capacitor_deck(setup, netlist, subckt, pairs), pairs)


def array_deck(setup, pairs):
    """A deck of the capacitor array as simulated, one copy for each differential node pair."""
    ports = fit.subckt_ports(Path(setup.netlist).read_text(), ARRAY)
    lines = [f"Narif {ARRAY} array for the model", f".include {setup.header}", f".include {setup.netlist}", ""]
    for tag, (positive, negative) in pairs.items():
        if positive not in ports or negative not in ports:
            raise MeasureError(f"{ARRAY}: no ports {positive} and {negative}")
        lines.append(f"* {positive} and {negative} driven, every other port grounded")
        names = {positive: f"{tag}_p", negative: f"{tag}_n"}
        lines.append(f"X{ARRAY}_{tag} {' '.join(names.get(port, '0') for port in ports)} {ARRAY}")
        lines += drive_lines(tag)
    lines += admittance_control(pairs, f"{ARRAY}_nodes.txt")
    return "\n".join(lines)


def array_capacitance(setup, pairs):
    """Capacitance per side of each node pair in the capacitor array, as drawn where it is drawn."""
    return pair_capacitance(setup, f"{ARRAY}_nodes", array_deck(setup, pairs), pairs)


def bank_deck(setup, netlist, subckt, pairs):
    """A deck of the subcircuit's banks alone, each node pair's banks once switched on and once off."""
    instances = fit.instances(netlist.read_text(), subckt, {"bank"})
    if not instances:
        raise MeasureError(f"{netlist.name}: no bank in {subckt}")
    placed = {frozenset(pair) for pair in pairs.values()}
    stray = [name for name, nodes, _, _ in instances if frozenset(nodes[0:2]) not in placed]
    if stray:
        raise MeasureError(f"{netlist.name}: bank {', '.join(stray)} sits on no integrating node")

    lines = [
        f"Narif {subckt} banks for the model",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "",
        "* plates held at vcm, gates at the rails",
        f"Vvcm bank_vcm 0 {VCM}",
        "Vhigh high 0 {vdd}",
        "",
    ]
    tags = []
    for tag, (positive, negative) in pairs.items():
        for state, (on, hold) in BANK_STATES.items():
            copy = f"{tag}_{state}"
            tags.append(copy)
            lines.append(f"* {positive} and {negative} driven, banks {state}")
            names = {positive: f"{copy}_p", negative: f"{copy}_n"}
            for name, nodes, model, parameters in instances:
                if set(nodes[0:2]) == {positive, negative}:
                    mapped = [names[node] for node in nodes[0:2]] + ["bank_vcm", on, hold, "0"]
                    lines.append(f"{name}_{copy} {' '.join(mapped)} {model} {parameters}".rstrip())
            lines.append(f"V{copy}_p {copy}_p 0 dc {VCM} ac 0.5")
            lines.append(f"V{copy}_n {copy}_n 0 dc {VCM} ac 0.5 180")
            lines.append("")
    lines += [".control", "set num_threads=1", "ac dec 10 1k 1meg"]
    lines += [f"let y_{copy} = -i(v{copy}_p) / 0.5" for copy in tags]
    lines += [f"wrdata {subckt}_banks.txt {' '.join(f'y_{copy}' for copy in tags)}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_banks(folder, subckt, pairs):
    """Capacitance per side of each node pair's banks, on and off, at the 25 kHz corner."""
    tags = [(tag, state) for tag in pairs for state in BANK_STATES]
    freq, admittances = post.read_table(folder / f"{subckt}_banks.txt", len(tags), complex_values=True)
    banks = {tag: {} for tag in pairs}
    for (tag, state), admittance in zip(tags, admittances):
        banks[tag][state] = fit.admittance_at(freq, admittance, BANK_FREQ)[1]
    for tag, values in banks.items():
        if not values["on"] > values["off"]:
            raise MeasureError(
                f"{subckt}: the banks on {tag} add no capacitance when on "
                f"({values['on'] * 1e12:.3g} pF against {values['off'] * 1e12:.3g} pF off), so a gate is swapped"
            )
    return banks


def bank_capacitance(setup, netlist, subckt, pairs):
    """Capacitance per side of the banks on each node pair, on and off, from the cell as simulated."""
    run(setup, f"{subckt}_banks", bank_deck(setup, netlist, subckt, pairs))
    return read_banks(setup.folder, subckt, pairs)


def terminals_on(netlist, subckt, positive, negative):
    """How many ota outputs and inputs of the subcircuit sit on one differential node pair."""
    counts = {"outputs": 0, "inputs": 0}
    for _, nodes, _, _ in fit.instances(netlist.read_text(), subckt, {"ota"}):
        for role, ports in OTA_PORTS.items():
            if set(nodes[ports]) == {positive, negative}:
                counts[role] += 1
    return counts


BIQUAD_NODES = {"node1": ("n1p", "n1n"), "node2": ("outp", "outn")}


def biquad_capacitors(setup):
    """C1 and C2 per side from the array and the biquad's own route loads."""
    routes = node_capacitance(setup, ROOT / "netlists" / "biquad.spice", "biquad", BIQUAD_NODES)
    array = array_capacitance(setup, BIQUAD_NODES)
    return {tag: routes[tag] + array[tag] for tag in BIQUAD_NODES}


def biquad_banks(setup):
    return bank_capacitance(setup, ROOT / "netlists" / "biquad.spice", "biquad", BIQUAD_NODES)


def node_totals(passive, banks, cell, counts):
    """C per side with fsel low, and what the banks add with fsel high.

    With fsel low each node keeps its open banks' switch capacitance, so that goes into C1 and C2.
    """
    totals, added = {}, {}
    for tag in passive:
        terminals = counts[tag]["outputs"] * cell["cout"] + counts[tag]["inputs"] * cell["cin"]
        totals[tag] = passive[tag] + banks[tag]["off"] + terminals
        added[tag] = banks[tag]["on"] - banks[tag]["off"]
    return totals, added


def biquad_capacitance(setup, cell, passive=None, banks=None):
    """C1 and C2 per side, and the banks' addition: capacitors, banks and ota terminals on each node."""
    netlist = ROOT / "netlists" / "biquad.spice"
    if passive is None:
        passive = biquad_capacitors(setup)
    if banks is None:
        banks = biquad_banks(setup)
    counts = {tag: terminals_on(netlist, "biquad", *pair) for tag, pair in BIQUAD_NODES.items()}
    totals, added = node_totals(passive, banks, cell, counts)
    return passive, banks, totals, added


def characterise(setup):
    """Code, transistor corner and model parameters at the setup's corner."""
    code, fc_transistor, fc25_transistor = search(setup)
    say(
        f"search landed on code {code}, transistors at {fc_transistor / 1e3:.2f} kHz "
        f"and {fc25_transistor / 1e3:.2f} kHz with fsel high"
    )
    cell = transconductor(setup, [code])[code]
    passive, banks, totals, added = biquad_capacitance(setup, cell)
    parameters = Parameters.from_cell(cell, totals, added)
    details = {
        "code": code,
        "fc_transistor": fc_transistor,
        "fc25_transistor": fc25_transistor,
        "cell": cell,
        "passive": passive,
        "banks": banks,
    }
    return parameters, details


def model_copies(parameters, source_lines):
    """Instance lines of the model, one copy per parameter set, each with its own source."""
    lines = []
    for index, (values, source) in enumerate(zip(parameters, source_lines)):
        lines += [
            f"* copy {index}",
            source.format(index=index),
            f"Esp_{index} sp_{index} vcm sd_{index} 0 0.5",
            f"Esn_{index} sn_{index} vcm sd_{index} 0 -0.5",
            f"Rsp_{index} sp_{index} inp_{index} {SOURCE_RESISTANCE:g}",
            f"Rsn_{index} sn_{index} inn_{index} {SOURCE_RESISTANCE:g}",
            f"Nbiquad_{index} inp_{index} inn_{index} outp_{index} outn_{index} vcm biquad_{index}",
            values.model_card(f"biquad_{index}"),
            f"Cadcp_{index} outp_{index} 0 {ADC_LOAD:g}",
            f"Cadcn_{index} outn_{index} 0 {ADC_LOAD:g}",
            "",
        ]
    return "\n".join(lines)


def model_corner(setup, parameters, stem="model_ac"):
    """-3 dB frequency of the compiled model for each parameter set."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")
    sources = ["Vin_{index} sd_{index} 0 dc 0 ac 1"] * len(parameters)
    values = {
        "OSDI": OSDI,
        "COPIES": model_copies(parameters, sources),
        "OUTPUTS": " ".join(f"h_{index}" for index in range(len(parameters))),
        "RESPONSES": "\n".join(
            f"let h_{index} = v(outp_{index}) - v(outn_{index})" for index in range(len(parameters))
        ),
        "DATA": f"{stem}.txt",
    }
    run(setup, stem, compose("biquad_ac.sp", values))
    freq, responses = post.read_table(setup.folder / f"{stem}.txt", len(parameters), complex_values=True)
    return [measure.corner_frequency(freq, response) for response in responses]


def model_transient(setup, parameters, amplitudes, freq, cycles, stem="model_tran"):
    """Differential output of the compiled model for sine inputs of the given peak amplitudes."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")
    period = 1 / freq
    sources = [
        f"Vin_{{index}} sd_{{index}} 0 dc 0 sin(0 {amplitude:.6e} {freq:g})" for amplitude in amplitudes
    ]
    values = {
        "OSDI": OSDI,
        "COPIES": model_copies([parameters] * len(amplitudes), sources),
        "OUTPUTS": " ".join(f"out_{index}" for index in range(len(amplitudes))),
        "RESPONSES": "\n".join(
            f"let out_{index} = v(outp_{index}) - v(outn_{index})" for index in range(len(amplitudes))
        ),
        "STEP": f"{period / 2000:.6e}",
        "STOP": f"{period * (cycles + 1):.6e}",
        "DATA": f"{stem}.txt",
    }
    run(setup, stem, compose("biquad_tran.sp", values))
    return post.read_table(setup.folder / f"{stem}.txt", len(amplitudes))
