# =============================================================================
# test_crossings.py     Crossings table and configuration
# =============================================================================
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "crossings", "gather.py")
CONFIG = os.path.join(ROOT, "crossings", "spanfold_crossings.toml")

# -----------------------------------------------------------------------------
# A small project with one run of signoff sim
# -----------------------------------------------------------------------------

CROSSINGS = """
kind = "models"
kit  = "sky130"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.7
temp    = -40

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.7
temp    = 85

[[bench]]
name = "stage"
deck = "bench/stage.sp"

[[bench]]
name = "folder"
deck = "bench/folder.sp"
post = "python3 bench/folder.py"

[[bench]]
name    = "sweep"
command = "python3 bench/sweep.py"
"""

ROWS = """
include = "signoff/limits.toml"

[[spec]]
name   = "stage_pole"
figure = "stage.pole_mhz"
min    = 700

[[spec]]
name   = "folder_error"
figure = "folder.error_lsb"
max    = 0.06
"""

LIMITS = """
[[spec]]
name   = "sweep_cycles"
figure = "sweep.cycles"
max    = 64
"""

LOGS = {
    "stage/slow/run.log": """
        Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
        pole_mhz = 2.2830000000e+02
        gain = 3.2530761682e+00,0.0000000000e+00
        """,
    "stage/fast/run.log": """
        Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
        pole_mhz = 7.1000000000e+02
        gain = 2.6000000000e+00
        """,
    "folder/slow/run.log": "No. of Data Rows : 4001\n",
    "folder/slow/post.log": """
        error_lsb = 0.0084
        offset_mv           =  6.653603e-15
        offset_mv = 6.6536030000e-12
        """,
    "folder/fast/run.log": "No. of Data Rows : 4001\n",
    "folder/fast/post.log": """
        error_lsb = 0.156
        offset_mv = 1.2e-11
        """,
    "sweep/slow/command.log": """
        cycles = 48
        drift_lsb = -0.0000
        simulated = slow transistor netlist
        note: trim trials 1000 0 +0.49
        """,
    "sweep/fast/command.log": """
        cycles = 80
        drift_lsb = +0.0012
        simulated = fast transistor netlist
        """,
}

SUMMARY = """\
stage slow: pole_mhz=228.3, gain=3.2531
stage fast: pole_mhz=710, gain=2.6
folder slow: error_lsb=0.0084, offset_mv=6.6536e-15..6.6536e-12
folder fast: error_lsb=0.156, offset_mv=1.2e-11
sweep slow: cycles=48, drift_lsb=-0, simulated=none
sweep fast: cycles=80, drift_lsb=0.0012, simulated=none
Not a sign-off. Schematic of stage; runs in sim/spec
"""

TABLE = """\
..
   =============================================================================
   range_crossings_table.rst     Bench figures at the range crossings
   =============================================================================
   Written by crossings/gather.py from the runs of signoff sim in sim; not edited by hand.

================  ========  ==========  ==========
Figure            Limit     slow        fast
================  ========  ==========  ==========
stage.pole_mhz    min 700   228.3 miss  710
stage.gain                  3.253       2.6
folder.error_lsb  max 0.06  0.0084      0.156 miss
folder.offset_mv            6.654e-12   1.2e-11
sweep.cycles      max 64    48          80 miss
sweep.drift_lsb             0           0.0012
================  ========  ==========  ==========
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    (tmp_path / "signoff" / "spanfold.toml").write_text(ROWS)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "sim.log").write_text(SUMMARY)
    for name, text in LOGS.items():
        path = tmp_path / "sim" / "spec" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(textwrap.dedent(text).lstrip())
    return tmp_path


def gather(folder, benches=("stage", "folder", "sweep")):
    return subprocess.run(
        [sys.executable, SCRIPT, "--config", "crossings.toml",
         "--log", "sim.log", "--runs", "sim", "--benches", *benches,
         "--out", "table.rst"],
        cwd=folder, capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def test_known_table(project):
    done = gather(project)
    assert done.returncode == 0, done.stderr
    assert (project / "table.rst").read_text() == TABLE


def test_failed_run_is_recorded(project):
    summary = SUMMARY.replace(
        "sweep fast: cycles=80, drift_lsb=0.0012, simulated=none",
        "sweep fast: the command of bench sweep exited 1; see "
        "sim/spec/sweep/fast/command.log")
    (project / "sim.log").write_text(summary)
    done = gather(project)
    assert done.returncode == 0, done.stderr
    text = (project / "table.rst").read_text()
    assert re.search(r"sweep\.cycles\s+max 64\s+48\s+failed", text)
    assert "Runs that failed" in text
    assert re.search(r"sweep\s+fast\s+the command of bench sweep exited 1",
                     text)


def test_bench_failed_everywhere_keeps_a_line(project):
    summary = SUMMARY.replace("stage slow: pole_mhz=228.3, gain=3.2531",
                              "stage slow: ngspice: singular matrix")
    summary = summary.replace("stage fast: pole_mhz=710, gain=2.6",
                              "stage fast: the deck ran no analysis")
    (project / "sim.log").write_text(summary)
    done = gather(project)
    assert done.returncode == 0, done.stderr
    text = (project / "table.rst").read_text()
    assert re.search(r"stage \(no figure\)\s+failed\s+failed", text)
    assert "stage.pole_mhz" not in text


# -----------------------------------------------------------------------------
# Missing output
# -----------------------------------------------------------------------------

def test_missing_post_output_fails(project):
    (project / "sim" / "spec" / "folder" / "fast" / "post.log").unlink()
    done = gather(project)
    assert done.returncode != 0
    assert "no bench output" in done.stderr
    assert not (project / "table.rst").exists()


def test_missing_run_folder_fails(project):
    for path in (project / "sim" / "spec" / "stage" / "slow").iterdir():
        path.unlink()
    (project / "sim" / "spec" / "stage" / "slow").rmdir()
    done = gather(project)
    assert done.returncode != 0
    assert "no bench output" in done.stderr


def test_missing_summary_line_fails(project):
    (project / "sim.log").write_text(
        SUMMARY.replace("folder fast: error_lsb=0.156, offset_mv=1.2e-11\n",
                        ""))
    done = gather(project)
    assert done.returncode != 0
    assert "printed nothing for folder at fast" in done.stderr
    assert not (project / "table.rst").exists()


def test_missing_sim_log_fails(project):
    (project / "sim.log").unlink()
    done = gather(project)
    assert done.returncode != 0
    assert "no log of signoff sim" in done.stderr


def test_figure_missing_from_logs_fails(project):
    (project / "sim" / "spec" / "stage" / "fast" / "run.log").write_text(
        "pole_mhz = 7.1e+02\n")
    done = gather(project)
    assert done.returncode != 0
    assert "gain in the summary but in no log" in done.stderr


def test_unknown_bench_fails(project):
    done = gather(project, ("stage", "power"))
    assert done.returncode != 0
    assert "no bench power" in done.stderr


# -----------------------------------------------------------------------------
# Crossings configuration
# -----------------------------------------------------------------------------

def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def test_same_cells_and_benches_as_sign_off():
    crossings = load(CONFIG)
    signoff = load(os.path.join(ROOT, "signoff", "spanfold.toml"))
    assert "include" not in crossings
    assert crossings["cell"] == signoff["cell"]
    assert sorted(crossings["bench"], key=lambda bench: bench["name"]) == \
        sorted(signoff["bench"], key=lambda bench: bench["name"])


def test_crossings_are_new_corners_with_vddd_on_vdd():
    crossings = load(CONFIG)["corner"]
    limits = load(os.path.join(ROOT, "signoff", "spanfold.limits.toml"))

    def point(corner):
        return (corner["process"], corner["vdd"], corner["temp"],
                corner.get("res"), corner.get("cap"))

    assert not {point(c) for c in crossings} & {point(c) for c in
                                                limits["corner"]}
    assert all(c["params"] == {"vddd": c["vdd"]} for c in crossings)


def test_make_runs_every_crossing():
    with open(os.path.join(ROOT, "mk", "crossings.mk")) as handle:
        listed = re.search(r"^CROSSINGS_CORNERS\s*:=\s*(\S+)", handle.read(),
                           re.M)[1]
    assert listed.split(",") == [c["name"] for c in load(CONFIG)["corner"]]


# -----------------------------------------------------------------------------
# Model bench, SNDR figures only
# -----------------------------------------------------------------------------

CASES = os.path.join(ROOT, "tests", "cases")
MODEL_FIGURES = "model=sndr_db,sndr_25mhz_db,sndr_150msps_db"

MODEL_BENCH = """
[[bench]]
name    = "model"
command = "python3 bench/model.py"
"""

MODEL_ROWS = """
[[spec]]
name   = "sndr"
figure = "model.sndr_db"
min    = 34

[[spec]]
name   = "sndr_25mhz"
figure = "model.sndr_25mhz_db"
min    = 35

[[spec]]
name   = "model_sndr_150msps"
figure = "model.sndr_150msps_db"
min    = 34
"""

MODEL_SUMMARY = """\
model slow: sndr_db=35.21, sndr_25mhz_db=33.902, sndr_150msps_db=34.48 and 6 more
model fast: sndr_db=36.004, sndr_25mhz_db=35.12, sndr_150msps_db=33.615 and 6 more
"""


@pytest.fixture
def model_project(project):
    with open(project / "crossings.toml", "a") as handle:
        handle.write(MODEL_BENCH)
    with open(project / "signoff" / "spanfold.toml", "a") as handle:
        handle.write(MODEL_ROWS)
    with open(project / "sim.log", "a") as handle:
        handle.write(MODEL_SUMMARY)
    for corner in ("slow", "fast"):
        folder = project / "sim" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        with open(os.path.join(CASES, f"crossings_model_{corner}.log")) as log:
            (folder / "command.log").write_text(log.read())
    return project


def gather_with(folder, benches, *extra):
    return subprocess.run(
        [sys.executable, SCRIPT, "--config", "crossings.toml",
         "--log", "sim.log", "--runs", "sim", "--benches", *benches,
         *extra, "--out", "table.rst"],
        cwd=folder, capture_output=True, text=True)


def test_model_lists_its_sndr_figures_and_misses(model_project):
    done = gather_with(model_project, ("stage", "model"),
                       "--figures", MODEL_FIGURES)
    assert done.returncode == 0, done.stderr
    text = (model_project / "table.rst").read_text()
    assert re.search(r"model\.sndr_db\s+min 34\s+35\.21\s+36$", text, re.M)
    assert re.search(r"model\.sndr_25mhz_db\s+min 35\s+33\.9 miss\s+35\.12",
                     text)
    assert re.search(r"model\.sndr_150msps_db\s+min 34\s+34\.48\s+"
                     r"33\.62 miss", text)
    assert "fine_1_angle_deg" not in text
    assert "inl_error_lsb" not in text


def test_model_without_choice_lists_every_figure(model_project):
    done = gather_with(model_project, ("model",))
    assert done.returncode == 0, done.stderr
    text = (model_project / "table.rst").read_text()
    assert "model.fine_1_angle_deg" in text
    assert "model.simulated" not in text


def test_failed_model_run_is_recorded(model_project):
    log = (model_project / "sim.log").read_text().replace(
        "model fast: sndr_db=36.004, sndr_25mhz_db=35.12, "
        "sndr_150msps_db=33.615 and 6 more",
        "model fast: the command of bench model exited with 1")
    (model_project / "sim.log").write_text(log)
    done = gather_with(model_project, ("model",), "--figures", MODEL_FIGURES)
    assert done.returncode == 0, done.stderr
    text = (model_project / "table.rst").read_text()
    assert re.search(r"model\.sndr_150msps_db\s+min 34\s+34\.48\s+failed",
                     text)


def test_choice_of_a_bench_not_gathered_fails(model_project):
    done = gather_with(model_project, ("stage",), "--figures", MODEL_FIGURES)
    assert done.returncode != 0
    assert "which --benches does not" in done.stderr


def test_garbled_choice_fails(model_project):
    done = gather_with(model_project, ("model",), "--figures", "model")
    assert done.returncode != 0
    assert "expected BENCH=FIGURE,FIGURE" in done.stderr


def test_make_gathers_the_model_sndr_figures():
    with open(os.path.join(ROOT, "mk", "crossings.mk")) as handle:
        text = handle.read()
    benches = re.search(r"^CROSSINGS_BENCHES\s*:=\s*(.*)$", text, re.M)[1]
    figures = re.search(r"^CROSSINGS_FIGURES\s*:=\s*(\S+)", text, re.M)[1]
    assert "model" in benches.split()
    assert figures == MODEL_FIGURES
