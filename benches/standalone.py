"""Set-up for whole-circuit runs outside the sign-off: corner header, .spiceinit and cell netlist.

The sign-off writes these for its own benches; the start-up run and the extracted-core run are make
targets outside CI, so they write the same three files themselves.
"""
import importlib.util
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_SPEC = importlib.util.spec_from_file_location("chaos_bench", os.path.join(ROOT, "benches", "chaos.py"))
# the chaos bench's decks and helpers, which both runs outside the sign-off use
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)

# the specification's three corners, with the kit's library sections for each
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "temp": 27, "vdd": 1.2},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
             "temp": -20, "vdd": 1.08},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
             "temp": 85, "vdd": 1.32},
}
HEADER = """* {corner}, written by benches/standalone.py
.lib {models}/cornerMOSlv.lib {mos}
.lib {models}/cornerMOShv.lib {mos}
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
.lib {models}/cornerHBT.lib {hbt}
.lib {models}/cornerDIO.lib {dio}
.option seed=1 method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
"""
OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class SetupError(Exception):
    pass


# what a run outside the sign-off reports as a failure, with exit 1
ERRORS = (SetupError, bench.BenchError, bench.chaos.MeasureError, bench.multiplier_fit.FitError)


def library(config):
    """Cells of a sign-off configuration's library."""
    with open(os.path.join(ROOT, "signoff", config), "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def prepare(folder, corner, extracted=None):
    """Write the three files into folder and return the environment that benches/chaos.py reads.

    extracted maps a cell to its extracted netlist, which takes the place of its schematic.
    """
    extracted = extracted or {}
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SetupError("PDK_ROOT is not set")
    ngspice = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(ngspice, "models")
    if not os.path.isdir(models):
        raise SetupError(f"no kit models under {models}")
    cells = library("torrix.toml")
    os.makedirs(folder, exist_ok=True)
    values = CORNERS[corner]
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(HEADER.format(corner=corner, models=models, **values))
    # ngspice reads .spiceinit from its working folder: the settings the sign-off gives its own runs
    # (one thread, ten digits in wrdata) and the kit's compact models
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for model in OSDI_MODELS:
            handle.write(f"osdi {os.path.join(ngspice, 'osdi', model + '.osdi')}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in cells:
            path = extracted.get(cell, os.path.join(ROOT, "cells", f"{cell}.sp"))
            if not os.path.isfile(path):
                raise SetupError(f"missing {path}")
            handle.write(open(path).read() + "\n")
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
            "SIGNOFF_VDD": str(values["vdd"])}
