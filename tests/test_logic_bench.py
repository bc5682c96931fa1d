# =============================================================================
# test_logic_bench.py     Logic bench around the ideal model
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from spanfold import model

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

GOOD = "calibration_cycles = 57\ntrim_code = 8\nchecks = 695\nfailures = 0\n"


def test_ideal_model_passes(tmp_path):
    figures = logic_bench.bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] > 650
    assert figures["calibration_cycles"] == 57
    assert figures["trim_code"] in (7, 8)


def test_inverted_fold_correction_is_caught(tmp_path):
    logic = tmp_path / "spanfold_logic.sv"
    text = (ROOT / "rtl" / "spanfold_logic.sv").read_text()
    slip = "fold = position[2] ? fold - 5'sd1 : fold + 5'sd1;"
    assert slip in text
    logic.write_text(text.replace(slip, "fold = position[2] ? fold + 5'sd1 : fold - 5'sd1;"))
    sources = logic_bench.SOURCES[:2] + (logic,)
    figures = logic_bench.bench(tmp_path, sources)
    assert figures["failures"] == 11


@pytest.mark.parametrize("slip, fault", [
    # folder B rail restored to 1000, as before the comparator trim
    ("            trim_next[trim_bit - 2'd1] = 1'b1;\n",
     "            trim_next[trim_bit - 2'd1] = 1'b1;\n"
     "        else if (trim_next == 4'b0000 || trim_next == 4'b1111)\n"
     "            trim_next = TRIM_MID;\n"),
    # comparator trim sign taken against the decision
    ("sign <= majority;", "sign <= ~majority;"),
    # zero released one step late
    ("                            state <= RECONNECT;\n                            zero  <= 1'b0;\n",
     "                            state <= RECONNECT;\n"),
])
def test_calibration_slips_are_caught(tmp_path, slip, fault):
    logic = tmp_path / "spanfold_logic.sv"
    text = (ROOT / "rtl" / "spanfold_logic.sv").read_text()
    assert text.count(slip) == 1
    logic.write_text(text.replace(slip, fault))
    sources = logic_bench.SOURCES[:2] + (logic,)
    figures = logic_bench.bench(tmp_path, sources)
    assert figures["failures"] > 0


def test_output_is_read(capsys):
    figures = logic_bench.parse("FAIL at 10.0 ns: code 3, expected 4\n" + GOOD)
    assert figures == {"calibration_cycles": 57, "trim_code": 8, "checks": 695,
                       "failures": 0}
    assert "FAIL at 10.0 ns" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("failures = 0\n", ""), "did not print failures"),
    (GOOD + "failures = 0\n", "printed twice"),
    (GOOD + "VCD info: dumpfile\n", "unexpected"),
    (GOOD.replace("checks = 695", "checks = 0"), "no checks"),
    ("", "did not print"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(model.ModelError, match=message):
        logic_bench.parse(output)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="iverilog not found"):
        logic_bench.bench(tmp_path)
