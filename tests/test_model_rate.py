# =============================================================================
# test_model_rate.py     Model clocked at 150 MS/s and its frequency sweep
# =============================================================================

import csv
import importlib.util
import os

import pytest

from spanfold import model
from spanfold.spectrum import analyze_codes, coherent_frequency, ideal_sine_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "model_sweep", os.path.join(ROOT, "doc", "model_sweep.py"))
model_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_sweep)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model_rate")


def test_period_follows_the_rate():
    assert model.period_override(100e6) == ()
    assert model.period_override(150e6) == \
        ("-Pspanfold_model_top.PERIOD_NS=6.666666666666667",)
    assert model.image_name(100e6) == model.IMAGE
    assert model.image_name(150e6) == "model_150msps.vvp"
    with pytest.raises(ValueError):
        model.period_override(0.0)


def test_coherent_input_at_150_msps():
    stimulus = model.coherent_sine(10e6, -0.5, 4096, 150e6)
    frequency, cycles = coherent_frequency(10e6, 4096, 150e6)
    assert (stimulus.frequency_hz, stimulus.cycles) == (frequency, cycles)
    assert stimulus.cycles * 150e6 / 4096 == pytest.approx(frequency)


def test_ideal_model_at_150_msps_is_the_ideal_quantizer(folder):
    spectrum, result = model.sine_sndr(folder, model.IDEAL, 10e6, -0.5, 1024,
                                       name="ideal_150", sample_rate=150e6)
    stimulus = model.coherent_sine(10e6, -0.5, 1024, 150e6)
    ideal = analyze_codes(ideal_sine_codes(1024, stimulus.cycles,
                                           stimulus.amplitude_v),
                          stimulus.cycles)
    assert spectrum.sndr_db == pytest.approx(ideal.sndr_db, abs=0.05)
    assert (folder / "model_150msps.vvp").exists()


def test_poles_cost_more_at_150_msps_with_the_same_input(folder):
    slow = dict(model.IDEAL, folder_pole_hz=60e6, array_pole_hz=80e6)
    found = {}
    for rate in (100e6, 150e6):
        spectrum, _ = model.sine_sndr(folder, slow, 25e6, -0.5, 1024,
                                      name=f"pole_{rate / 1e6:g}",
                                      sample_rate=rate)
        found[rate] = spectrum.sndr_db
    # the same poles delay the input by the same time, which is a larger
    # part of the shorter period
    assert found[150e6] < found[100e6]


def test_sweep_writes_every_target(folder, tmp_path, monkeypatch):
    run = tmp_path / "run"
    params = run / "spec" / "model" / "tt"
    params.mkdir(parents=True)
    model.write_params(params / "model_params.txt", model.IDEAL)
    monkeypatch.setattr(model_sweep, "TARGETS", (1e6, 49e6))
    monkeypatch.setattr(model_sweep, "RECORD", 512)
    rows = model_sweep.sweep(str(run), "tt", folder)
    assert [row["cycles"] for row in rows] == [
        coherent_frequency(1e6, 512)[1], coherent_frequency(49e6, 512)[1]]
    assert all(float(row["sndr_db"]) > 35 for row in rows)
    assert {row["corner"] for row in rows} == {"tt"}


def test_sweep_without_parameters_fails(tmp_path, folder):
    with pytest.raises(ValueError, match="model_params.txt"):
        model_sweep.sweep(str(tmp_path), "ss_cold", folder)


def test_sweep_table_reads_back(tmp_path, monkeypatch):
    run = tmp_path / "run"
    for corner in ("tt", "ss_cold", "ff_hot"):
        params = run / "spec" / "model" / corner
        params.mkdir(parents=True)
        model.write_params(params / "model_params.txt", model.IDEAL)
    monkeypatch.setattr(model_sweep, "TARGETS", (10e6,))
    monkeypatch.setattr(model_sweep, "RECORD", 256)
    out = tmp_path / "sweep.csv"
    monkeypatch.setattr("sys.argv", ["model_sweep.py", "--model", str(run),
                                     "--out", str(out)])
    assert model_sweep.main() == 0
    with open(out) as handle:
        rows = list(csv.DictReader(line for line in handle
                                   if not line.startswith("#")))
    assert [row["corner"] for row in rows] == ["tt", "ss_cold", "ff_hot"]
