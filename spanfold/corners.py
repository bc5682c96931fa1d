# =============================================================================
# corners.py     Model headers of the three sign-off corners
# =============================================================================
"""Corner headers for the project's own scripts (gm/ID tables, sweeps).

Benches run by signoff get their header from it. These headers load the same
combined SKY130 files in the same order, so a script's figure and a bench's
figure come from the same models.
"""
import os

CORNERS = {
    "tt":      {"process": "tt", "vdd": 1.8, "temp": 27,  "rescap": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": -40, "rescap": "high"},
    "ff_hot":  {"process": "ff", "vdd": 1.9, "temp": 85,  "rescap": "low"},
}

PARTS = ["models_global", "models_fet", "models_bjt", "models_diodes",
         "models_resistors", "models_capacitors"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(combined):
        raise RuntimeError(f"no combined SKY130 models under {combined}")
    return combined


def header(corner):
    """ngspice lines that load the models and set temperature and supplies."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    base = pdk_root()
    res = {"typical": "nom"}.get(c["rescap"], c["rescap"])
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for kind, value in (("fet", c["process"]), ("res", res), ("cap", res)):
        lines.append(f".include {base}/continuous/parameters_{kind}_{value}.spice")
    for part in PARTS:
        lines.append(f".include {base}/continuous/{part}.spice")
    rescap = f"res_{c['rescap']}__cap_{c['rescap']}"
    lines += [f".include {base}/corners/{c['process']}.spice",
              f".include {base}/corners/{c['process']}/specialized_cells.spice",
              f".include {base}/rescap/{rescap}.spice",
              f".include {base}/rescap/{rescap}__lin.spice",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}",
              f".param vddd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def spice_environment(folder):
    """Writes the ngspice start-up file into folder and returns the environment
    that makes ngspice read it."""
    os.makedirs(folder, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             "set numdgt=10", "set ngbehavior=hsa"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = os.path.abspath(folder)
    return environment
