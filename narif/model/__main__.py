"""Narif model against the transistors"""

import os
import sys
from dataclasses import replace
from pathlib import Path

from narif.measure import MeasureError
from narif.model import fit, sim

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def setup_from_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run this bench through signoff")
    return sim.Setup(
        corner=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


def main():
    try:
        setup = setup_from_environment()
        parameters, details = sim.characterise(setup)
        fc_model, fc25_model = sim.model_corner(setup, [parameters, replace(parameters, fsel=1)])
        fc_transistor = details["fc_transistor"]
        fc25_transistor = details["fc25_transistor"]
        errors = fit.error_pct(fc_model, fc_transistor), fit.error_pct(fc25_model, fc25_transistor)
    except MeasureError as error:
        print(f"narif.model: {error}", file=sys.stderr)
        return 1

    cell = details["cell"]
    banks = details["banks"]
    figures = {
        "fc_err_pct": errors[0],
        "fc_model_khz": fc_model / 1e3,
        "fc_transistor_khz": fc_transistor / 1e3,
        "fc25_err_pct": errors[1],
        "fc25_model_khz": fc25_model / 1e3,
        "fc25_transistor_khz": fc25_transistor / 1e3,
        "code": details["code"],
        "gm_us": parameters.gm * 1e6,
        "vlim_mv": parameters.vlim * 1e3,
        "rout_mohm": parameters.rout / 1e6,
        "c1_pf": parameters.c1 * 1e12,
        "c2_pf": parameters.c2 * 1e12,
        "c1_capacitors_pf": details["passive"]["node1"] * 1e12,
        "c2_capacitors_pf": details["passive"]["node2"] * 1e12,
        "c1_bank_pf": parameters.c1bank * 1e12,
        "c2_bank_pf": parameters.c2bank * 1e12,
        "c1_bank_off_ff": banks["node1"]["off"] * 1e15,
        "c2_bank_off_ff": banks["node2"]["off"] * 1e15,
        "cin_ff": cell["cin"] * 1e15,
        "cout_ff": cell["cout"] * 1e15,
        "fit_residual_pct": cell["fit_residual"] * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
