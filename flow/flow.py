#!/usr/bin/env python3
# =============================================================================
# flow.py         Stock OpenROAD flow and routed timing of the logic
# =============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FLOW    = ROOT / "flow"
CONFIG  = FLOW / "config.mk"
SDC     = FLOW / "spanfold_logic.sdc"
TIMING  = FLOW / "timing.tcl"
TOOLS   = ["make", "yosys", "openroad"]
DESIGN  = "sky130hd/spanfold_logic/base"
FOLDERS = ["logs", "objects", "reports", "results"]

LIBS  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# corner: Liberty, RC rules
CORNERS = {
    "slow":    ("ss_n40C_1v60", "max"),
    "fast":    ("ff_n40C_1v95", "min"),
    "typical": ("tt_025C_1v80", "nom"),
}

CORNER_FIGURES = ["setup_warnings", "unannotated_nets", "setup_slack_ns",
                  "hold_slack_ns", "power_uw", "cells", "cell_area_um2",
                  "die_area_um2", "derate_late_pct", "derate_early_pct"]
LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")

DRC_ERRORS    = "detailedroute__route__drc_errors"
ANTENNA_NETS  = "detailedroute__antenna__violating__nets"


class FlowError(Exception):
    pass


# =============================================================================
# Reports
# =============================================================================

def corner_figures(text):
    """Figures that timing.tcl printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in CORNER_FIGURES:
            continue
        if match.group(1) in found:
            raise FlowError(f"{match.group(1)} printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise FlowError(f"no line for {', '.join(missing)}")
    if found["setup_warnings"] != 0:
        raise FlowError(f"check_setup gave {found['setup_warnings']:.0f} warnings")
    if found["unannotated_nets"] != 0:
        raise FlowError(f"{found['unannotated_nets']:.0f} nets without parasitics")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(found[name]) > 100:
            raise FlowError(f"{name} of {found[name]} ns: no path was timed")
    return found


def route_violations(metrics, drc_report):
    """Violations left by the detailed router: its DRC count, which must
    agree with its report, and nets that break the antenna rule."""
    try:
        values = json.loads(Path(metrics).read_text())
    except ValueError as problem:
        raise FlowError(f"{metrics}: {problem}") from None
    for key in (DRC_ERRORS, ANTENNA_NETS):
        if not isinstance(values.get(key), int):
            raise FlowError(f"{metrics}: no integer {key}")
    listed = Path(drc_report).read_text().count("violation type:")
    if listed != values[DRC_ERRORS]:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics "
                        f"{values[DRC_ERRORS]}")
    return values[DRC_ERRORS] + values[ANTENNA_NETS]


def summary(violations, corners):
    """Figures of the bench from the routed design's corners."""
    slow, fast, typical = (corners[name] for name in ("slow", "fast", "typical"))
    derate = min(min(corner["derate_late_pct"], corner["derate_early_pct"])
                 for corner in (slow, fast))
    return {
        "route_violations": violations,
        "slack_slow_ns":    min(slow["setup_slack_ns"], slow["hold_slack_ns"]),
        "slack_fast_ns":    min(fast["setup_slack_ns"], fast["hold_slack_ns"]),
        "setup_slow_ns":    slow["setup_slack_ns"],
        "hold_slow_ns":     slow["hold_slack_ns"],
        "setup_fast_ns":    fast["setup_slack_ns"],
        "hold_fast_ns":     fast["hold_slack_ns"],
        "derate_pct":       derate,
        "power_uw":         typical["power_uw"],
        "cells":            typical["cells"],
        "cell_area_um2":    typical["cell_area_um2"],
        "die_area_um2":     typical["die_area_um2"],
    }


# =============================================================================
# Runs
# =============================================================================

def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    # Yosys's ABC can hang with a long TMPDIR, so the flow gets /tmp.
    return dict(os.environ, TMPDIR="/tmp")


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, cwd=log.parent)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return log.read_text()


def flow(out, env):
    for folder in FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={out}", "route"], out / "flow.log", env)
    results = out / "results" / DESIGN
    violations = route_violations(out / "logs" / DESIGN / "5_2_route.json",
                                  out / "reports" / DESIGN / "5_route_drc.rpt")

    pdk = Path(env["PDK_ROOT"])
    corners = {}
    for name, (library, rules) in CORNERS.items():
        corner_env = dict(env, FLOW_ODB=str(results / "5_route.odb"),
                          FLOW_SDC=str(SDC),
                          FLOW_LIB=str(pdk / LIBS.format(library)),
                          FLOW_RULES=str(pdk / RULES.format(rules)),
                          FLOW_SPEF=str(results / f"{name}.spef"))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                    str(TIMING)], out / f"timing_{name}.log", corner_env)
        corners[name] = corner_figures(text)
    return summary(violations, corners)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    args = parser.parse_args(argv)

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        figures = flow(out, environment())
    except (OSError, FlowError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
