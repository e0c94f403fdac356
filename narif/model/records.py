"""Narif records on the model"""

import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from narif import measure
from narif.measure import MeasureError
from narif.model import sim

CORNERS = ("typ", "slow_cold", "fast_hot")
LIMITS = sim.ROOT / "signoff" / "narif.limits.toml"
EXTRACTED_OTA = sim.ROOT / "build" / "extracted" / "ota.spice"
SCHEMATIC_CELLS = ("bias", "repsw", "strongarm", "bank")
WORK = sim.ROOT / "build" / "records"

THD_FREQ = 10e3
THD_CYCLES = 4
THD_AMPLITUDES_MVPP = (10, 20, 30, 50, 70, 100, 150, 200, 250, 300, 350, 400)
THD_SAMPLES_PER_CYCLE = 256
LINEAR_VLIM = 100.0

TARGET_FC = 100e3
CODES = tuple(range(32))
GM_SCALES = tuple(np.round(np.arange(0.70, 1.3601, 0.02), 2))
CLOCK_PERIOD = 1e-6

KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def corner_table():
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise MeasureError(f"{LIMITS.name}: no corner {', '.join(missing)}")
    return corners


def header_text(corner):
    """The corner's kit sections, written as signoff writes its headers."""
    models = sim.KIT / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f"* {corner['name']}"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines += [
        f".include {models / 'sg13g2_bondpad.lib'}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    osdi = sim.KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}.osdi" for name in KIT_OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{sim.ROOT}' )")
    return "\n".join(lines) + "\n"


def cells_text():
    """The extracted transconductor and the other leaf cells from their schematics."""
    if not EXTRACTED_OTA.is_file():
        raise MeasureError(f"{EXTRACTED_OTA} is missing: run signoff extract signoff/ota.toml ota")
    parts = [f"* ota, extracted\n{EXTRACTED_OTA.read_text()}"]
    parts += [f"* {cell}\n{(sim.ROOT / 'cells' / f'{cell}.spice').read_text()}" for cell in SCHEMATIC_CELLS]
    return "\n".join(parts)


def corner_setup(record, name, corner):
    folder = WORK / record / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(corner))
    (folder / "cells.spice").write_text(cells_text())
    (folder / ".spiceinit").write_text(spiceinit_text())
    return sim.Setup(
        corner=name,
        vdd=float(corner["vdd"]),
        header=folder / "header.spice",
        netlist=folder / "cells.spice",
        folder=folder,
        environment={"SPICE_USERINIT_DIR": str(folder)},
    )


def corner_words(corner):
    parts = [f"{corner['process']}", f"{corner['vdd']} V", f"{corner['temp']} C"]
    parts += [f"{kind} {corner[kind]}" for kind in ("res", "cap") if kind in corner]
    return ", ".join(parts)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def parameter_rows(results):
    rows = []
    for name, result in results.items():
        if "error" in result:
            rows.append([name, f"failed: {result['error']}"] + [""] * 7)
            continue
        values = result["parameters"]
        rows.append(
            [
                name,
                result["code"],
                f"{values.gm * 1e6:.4f}",
                f"{values.vlim * 1e3:.1f}",
                f"{values.rout / 1e6:.0f}",
                f"{values.c1 * 1e12:.3f}",
                f"{values.c2 * 1e12:.3f}",
                f"{result['fc_model'] / 1e3:.2f}",
                f"{result['fc_transistor'] / 1e3:.2f}",
            ]
        )
    return rows


PARAMETER_HEAD = [
    "corner",
    "code",
    "Gm (uS)",
    "Vlim (mV)",
    "Rout (MOhm)",
    "C1 (pF)",
    "C2 (pF)",
    "fc, model (kHz)",
    "fc, transistors (kHz)",
]


# THD against amplitude


def thd_corner(setup):
    parameters, details = sim.characterise(setup)
    (fc_model,) = sim.model_corner(setup, [parameters])

    # the sweep, and a linear copy at the largest input for the numerical floor
    amplitudes = [vpp / 2e3 for vpp in THD_AMPLITUDES_MVPP]
    period = 1 / THD_FREQ
    time, outputs = sim.model_transient(setup, parameters, amplitudes, THD_FREQ, THD_CYCLES)
    linear = replace(parameters, vlim=LINEAR_VLIM)
    floor_time, (floor_output,) = sim.model_transient(
        setup, linear, amplitudes[-1:], THD_FREQ, THD_CYCLES, stem="model_tran_linear"
    )

    thd = []
    for output in outputs:
        samples = measure.resample(time, output, period, THD_CYCLES, THD_SAMPLES_PER_CYCLE)
        thd.append(measure.harmonic_distortion_db(samples, THD_CYCLES))
    samples = measure.resample(floor_time, floor_output, period, THD_CYCLES, THD_SAMPLES_PER_CYCLE)
    floor = measure.harmonic_distortion_db(samples, THD_CYCLES)
    sim.say(f"THD at {setup.corner}: {thd[0]:.1f} dB at {THD_AMPLITUDES_MVPP[0]} mVpp, {thd[-1]:.1f} dB at "
            f"{THD_AMPLITUDES_MVPP[-1]} mVpp, floor {floor:.1f} dB")
    return {
        "code": details["code"],
        "parameters": parameters,
        "fc_model": fc_model,
        "fc_transistor": details["fc_transistor"],
        "thd": thd,
        "floor": floor,
    }


def thd_record(results, corners, command):
    lines = [
        "# THD against amplitude, on the model",
        "",
        "Every figure here comes from the Verilog-A biquad (`model/narif_biquad.va`), not from the "
        "transistors. "
        f"It was written by `{command}` (`make thd-sweep`).",
        "",
        "At each corner the model's parameters come from the same block simulations as the `model` "
        "bench, run by the record itself at that corner: the `.ac` code search on the transistor "
        "biquad, a DC sweep and `.ac` of one extracted transconductor at that code (the tanh fitted "
        f"over +-{sim.FIT_SPAN * 1e3:.0f} mV differential), and the biquad's capacitors under the "
        "corner's models with the transconductors' terminal capacitances added. The input is a "
        f"differential sine at {THD_FREQ / 1e3:g} kHz through 1 kOhm per side, the output is loaded "
        f"with {sim.ADC_LOAD * 1e12:g} pF per side, and THD takes harmonics 2 to 10 of the last "
        f"{THD_CYCLES} of {THD_CYCLES + 1} cycles.",
        "",
        "The model holds only the tanh of each transconductor, so its THD is that of the "
        "transconductors' compression alone. The floor row is the same run with a linear model "
        f"(Vlim = {LINEAR_VLIM:g} V) at the largest input, and bounds the integration error.",
        "",
        "## Corners",
        "",
        table(["corner", "process, supply, temperature, passives"],
              [[name, corner_words(corners[name])] for name in results]),
        "",
        "## Parameters",
        "",
        table(PARAMETER_HEAD, parameter_rows(results)),
        "",
        "## THD (dB)",
        "",
    ]
    rows = []
    for index, vpp in enumerate(THD_AMPLITUDES_MVPP):
        row = [vpp]
        for result in results.values():
            row.append("failed" if "error" in result else f"{result['thd'][index]:.2f}")
        rows.append(row)
    rows.append(["floor"] + ["failed" if "error" in r else f"{r['floor']:.1f}" for r in results.values()])
    lines.append(table(["amplitude (mVpp)"] + list(results), rows))
    return "\n".join(lines) + "\n"


# trim range and search


def replica_capacitance(setup):
    """Crep per side from the array and the replica's own route loads, on the capacitor side of the chopper."""
    netlist = sim.ROOT / "netlists" / "replica.spice"
    pairs = {"crep": ("capp", "capn")}
    return sim.node_capacitance(setup, netlist, "replica", pairs)["crep"] + sim.array_capacitance(setup, pairs)["crep"]


def calibration_settings():
    """The search's references from the bench fixture and its ramp length from the logic."""
    fixture = (sim.ROOT / "benches" / "include" / "fixture.spice").read_text()
    logic = (sim.ROOT / "rtl" / "narif_cal.sv").read_text()
    settings = {}
    for name in ("cal_in_mv", "cal_th_mv"):
        match = re.search(rf"\b{name}=([\d.]+)", fixture)
        if not match:
            raise MeasureError(f"fixture.spice: no {name}")
        settings[name] = float(match.group(1))
    match = re.search(r"RampCycles\s*=\s*(\d+)", logic)
    if not match:
        raise MeasureError("narif_cal.sv: no RampCycles")
    settings["ramp_cycles"] = int(match.group(1))
    return settings


def replica_ramp(gm, vlim, crep, settings):
    """Differential ramp of the replica after the integration, with the tanh of the input."""
    current = gm * vlim * np.tanh(settings["cal_in_mv"] * 1e-3 / vlim)
    return 2 * current * settings["ramp_cycles"] * CLOCK_PERIOD / crep


def successive_approximation(too_fast):
    """The 5-bit search: set each bit from the top and clear it where the ramp passes the preload."""
    code = 0
    for bit in range(4, -1, -1):
        code |= 1 << bit
        if too_fast(code):
            code &= ~(1 << bit)
    return code


def trim_corner(setup, settings):
    cells = sim.transconductor(setup, list(CODES))
    crep_passive = replica_capacitance(setup)
    passive = sim.biquad_capacitors(setup)
    banks = sim.biquad_banks(setup)
    parameters = {}
    for code, cell in cells.items():
        _, _, totals, added = sim.biquad_capacitance(setup, cell, passive, banks)
        parameters[code] = sim.Parameters.from_cell(cell, totals, added)
    fc_codes = sim.model_corner(setup, [parameters[code] for code in CODES], stem="model_ac_codes")

    # the search for each Gm scale, then the filter at the landed code with that scale
    threshold = settings["cal_th_mv"] * 1e-3
    landed = []
    for scale in GM_SCALES:

        def too_fast(code):
            crep = crep_passive + cells[code]["cout"]
            return replica_ramp(scale * cells[code]["gm"], cells[code]["vlim"], crep, settings) > threshold

        landed.append(successive_approximation(too_fast))
    scaled = [
        replace(parameters[code], gm=scale * parameters[code].gm) for scale, code in zip(GM_SCALES, landed)
    ]
    fc_landed = sim.model_corner(setup, scaled, stem="model_ac_search")
    unit = GM_SCALES.index(1.0)
    sim.say(f"search at {setup.corner}: code {landed[unit]} at scale 1, {fc_landed[unit] / 1e3:.2f} kHz")
    return {
        "gm": [cells[code]["gm"] for code in CODES],
        "parameters": [parameters[code] for code in CODES],
        "fc_codes": fc_codes,
        "crep": crep_passive,
        "landed": landed,
        "fc_landed": fc_landed,
    }


def within(result, limit):
    """The widest range of Gm scales around 1 over which every landed corner lies within limit."""
    inside = [abs(fc / TARGET_FC - 1) <= limit for fc in result["fc_landed"]]
    low = high = GM_SCALES.index(1.0)
    if not inside[low]:
        return "none"
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(inside) - 1 and inside[high + 1]:
        high += 1
    return f"{GM_SCALES[low]:.2f} to {GM_SCALES[high]:.2f}"


def trim_record(results, corners, settings, command):
    lines = [
        "# Corner against code and the trim search, on the model",
        "",
        "Every figure here comes from the Verilog-A biquad (`model/narif_biquad.va`), not from the "
        f"transistors. It was written by `{command}` (`make trim-search`).",
        "",
        "At each corner one extracted transconductor is swept at every code from 0 to 31 with the "
        "bias cell setting its current, and each code's tanh fit (over "
        f"+-{sim.FIT_SPAN * 1e3:.0f} mV differential), output resistance and terminal capacitances "
        "give the model's parameters. C1 and C2 come from the biquad's capacitors under the "
        "corner's models with the transconductors' terminal capacitances added, and Crep from the "
        "replica's capacitors with its transconductor's output capacitance added. The corner of the "
        f"model is then taken in `.ac` with the ADC driver's {sim.ADC_LOAD * 1e12:g} pF per side. "
        "The model leaves out the transconductors' excess phase, which raises the transistors' "
        "corner, so at the same code it reads about 1% below them (figure fc_err_pct of the "
        "`model` bench).",
        "",
        "The search is the 5-bit successive approximation of the calibration logic. Each bit is set "
        "from the top and cleared where the replica's differential ramp after "
        f"{settings['ramp_cycles']} clocks of 1 us, 2 Gm Vlim tanh(cal_in / Vlim) N T / Crep with "
        f"cal_in = {settings['cal_in_mv']:g} mV, exceeds the preload cal_th = "
        f"{settings['cal_th_mv']:g} mV (both above vcm, as in the bench fixture). Every "
        "transconductor's Gm is multiplied by one scale factor, the replica's too, which stands for a "
        "shift of Gm that the corner does not hold. The replica is the model's ideal integrator, so "
        "the charge lost at the chop, the preload error, the switches' charge and the comparator's "
        "offset are left out. The error is that of the landed corner against 100 kHz.",
        "",
        "## Corners",
        "",
        table(
            ["corner", "process, supply, temperature, passives", "Crep capacitors per side (pF)"],
            [
                [name, corner_words(corners[name]),
                 "failed" if "error" in result else f"{result['crep'] * 1e12:.3f}"]
                for name, result in results.items()
            ],
        ),
        "",
    ]
    failures = [f"{name}: {result['error']}" for name, result in results.items() if "error" in result]
    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]

    # corner against code
    head = ["code"]
    for name in results:
        head += [f"Gm {name} (uS)", f"fc {name} (kHz)"]
    rows = []
    for code in CODES:
        row = [code]
        for result in results.values():
            if "error" in result:
                row += ["failed", "failed"]
            else:
                row += [f"{result['gm'][code] * 1e6:.4f}", f"{result['fc_codes'][code] / 1e3:.2f}"]
        rows.append(row)
    lines += ["## Corner against code", "", table(head, rows), ""]

    # the rest of the model's parameters
    head = ["code"]
    for name in results:
        head += [f"Vlim {name} (mV)", f"Rout {name} (MOhm)", f"C1 {name} (pF)", f"C2 {name} (pF)"]
    rows = []
    for code in CODES:
        row = [code]
        for result in results.values():
            if "error" in result:
                row += ["failed"] * 4
                continue
            values = result["parameters"][code]
            row += [
                f"{values.vlim * 1e3:.1f}",
                f"{values.rout / 1e6:.0f}",
                f"{values.c1 * 1e12:.3f}",
                f"{values.c2 * 1e12:.3f}",
            ]
        rows.append(row)
    lines += ["## Other parameters against code", "", table(head, rows), ""]

    # search outcome
    head = ["Gm scale"]
    for name in results:
        head += [f"code {name}", f"fc {name} (kHz)", f"error {name} (%)"]
    rows = []
    for index, scale in enumerate(GM_SCALES):
        row = [f"{scale:.2f}"]
        for result in results.values():
            if "error" in result:
                row += ["failed"] * 3
            else:
                fc = result["fc_landed"][index]
                row += [result["landed"][index], f"{fc / 1e3:.2f}", f"{(fc / TARGET_FC - 1) * 100:+.2f}"]
        rows.append(row)
    lines += ["## Search over the trim range", "", table(head, rows), ""]

    rows = [
        [name, "failed", "failed"]
        if "error" in result
        else [name, within(result, 0.05), within(result, 0.03)]
        for name, result in results.items()
    ]
    lines += [
        "## Range of the search",
        "",
        "The widest range of Gm scales around 1.00 over which every landed corner lies within 5%, "
        "and within 3%, of 100 kHz:",
        "",
        table(["corner", "within 5%", "within 3%"], rows),
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[0] not in ("thd-sweep", "trim-search"):
        print("usage: python3 -m narif.model.records {thd-sweep,trim-search} RECORD", file=sys.stderr)
        return 2
    record, output = argv[0], Path(argv[1])
    command = f"python -m narif.model.records {record} {output}"
    try:
        corners = corner_table()
        settings = calibration_settings()
    except MeasureError as error:
        print(f"narif.model.records: {error}", file=sys.stderr)
        return 1

    # each corner in turn, a failure kept in the record
    results = {}
    for name in CORNERS:
        sim.say(f"{record} at {name}")
        try:
            setup = corner_setup(record, name, corners[name])
            results[name] = thd_corner(setup) if record == "thd-sweep" else trim_corner(setup, settings)
        except MeasureError as error:
            sim.say(f"{record} at {name} failed: {error}")
            results[name] = {"error": str(error)}

    if record == "thd-sweep":
        text = thd_record(results, corners, command)
    else:
        text = trim_record(results, corners, settings, command)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    sim.say(f"wrote {output}")
    return 1 if any("error" in result for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
