# =============================================================================
# model.py        Parameters and Icarus runs of the real-number model
# =============================================================================

import hashlib
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spanfold.codes import FULL_SCALE, LSB, MID_CODE, N_CODES, as_volts
from spanfold.spectrum import SAMPLE_RATE, analyze_codes, coherent_frequency

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    ROOT / "model" / "spanfold_core_model.sv",
    ROOT / "model" / "spanfold_model_top.sv",
    ROOT / "rtl" / "spanfold_logic.sv",
)
IMAGE = "model.vvp"
TOP = "spanfold_model_top"

LATENCY   = 2            # sampling edge to code, clock cycles
QUADS     = 17
FINE      = 8
TRIM_MID  = 8
CTRIM_MAX = 31           # largest comparator trim magnitude


class ModelError(RuntimeError):
    """The model could not be built or run, or its record is unusable."""


# -----------------------------------------------------------------------------
# Parameter names
# -----------------------------------------------------------------------------

# The order is the order in which model/spanfold_core_model.sv lists them.
PARAMETER_NAMES = (
    ("lsb_v",)
    + tuple(f"ladder_threshold_v_{k}" for k in range(QUADS))
    + tuple(f"quad_offset_v_{k}" for k in range(QUADS))
    + ("folder_a_amp_v", "folder_b_amp_v", "folder_a_width_v",
       "folder_b_width_v", "trim_step", "folder_pole_hz", "array_pole_hz")
    + tuple(f"fine_angle_deg_{n}" for n in range(8))
    + tuple(f"fine_offset_v_{n}" for n in range(8))
    + tuple(f"ctrim_step_v_{n}" for n in range(8))
    + tuple(f"coarse_offset_v_{i}" for i in range(1, 8))
    + ("noise_v", "cal_level_v", "seed")
)

POLES    = ("folder_pole_hz", "array_pole_hz")
POSITIVE = ("lsb_v", "folder_a_amp_v", "folder_b_amp_v", "folder_a_width_v",
            "folder_b_width_v") + POLES \
    + tuple(f"ctrim_step_v_{n}" for n in range(8))


def check_params(params):
    """Return params as a dict of floats in PARAMETER_NAMES order.

    Raises ValueError for a missing or unknown name or a value that the
    model cannot use. Only the two poles may be infinite.
    """
    missing = [name for name in PARAMETER_NAMES if name not in params]
    unknown = sorted(set(params) - set(PARAMETER_NAMES))
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(unknown)}")

    checked = {}
    for name in PARAMETER_NAMES:
        value = params[name]
        if isinstance(value, (bool, np.bool_)):
            raise ValueError(f"{name} is a flag, not a number")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} = {params[name]!r} is not a number") from None
        if math.isnan(value) or (math.isinf(value) and name not in POLES):
            raise ValueError(f"{name} = {value} is not finite")
        checked[name] = value

    for name in POSITIVE:
        if not checked[name] > 0:
            raise ValueError(f"{name} must be positive, got {checked[name]}")
    if checked["noise_v"] < 0:
        raise ValueError("noise_v must not be negative")
    seed = checked["seed"]
    if seed != int(seed) or not 0 <= seed < 2 ** 31:
        raise ValueError(f"seed must be a whole number in 0..2**31-1, got {seed}")
    for code in (0, 15):
        if not 1 + checked["trim_step"] * (code - TRIM_MID) > 0:
            raise ValueError("trim_step leaves folder B without amplitude at "
                             f"code {code:04b}")
    return checked


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def read_params(path):
    """Parameters from a file of 'name = value' lines, '#' comments allowed."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None

    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value or " " in name:
            raise ValueError(f"{path}:{number}: expected 'name = value'")
        if name not in PARAMETER_NAMES:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
    return check_params(params)


def write_params(path, params, comment=None):
    """Write params, every name on its own line, exactly as read back."""
    checked = check_params(params)
    width = max(len(name) for name in PARAMETER_NAMES)
    lines = ["# written by spanfold/model.py"]
    if comment:
        lines += [f"# {line}" for line in comment.splitlines()]
    for name in PARAMETER_NAMES:
        value = checked[name]
        text = str(int(value)) if name == "seed" else repr(value)
        lines.append(f"{name:<{width}} = {text}")
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Model equations in numpy
# -----------------------------------------------------------------------------

def crossings(params):
    """Crossing of every array quad, ladder threshold plus offset (V)."""
    return np.array([params[f"ladder_threshold_v_{k}"] + params[f"quad_offset_v_{k}"]
                     for k in range(QUADS)])


def folded_signals(vd, params, trim=TRIM_MID):
    """Static folded signals A and B (V) at inputs vd, as the model has them.

    A sums quads 0, 2 ... 16 with alternating sign. B sums quads 1, 3 ... 15
    the same way, and its balance pair adds one saturated pair of negative
    sign, so B sits at its negative peak beyond either end.
    """
    vd = np.asarray(vd, dtype=float)
    x = crossings(params)
    sign = np.where(np.arange(9) % 2 == 0, 1.0, -1.0)
    a = params["folder_a_amp_v"] * np.sum(
        sign[:, None] * np.tanh((vd.ravel()[None, :] - x[0::2, None])
                                / params["folder_a_width_v"]), axis=0)
    b_amp = params["folder_b_amp_v"] * (1 + params["trim_step"] * (trim - TRIM_MID))
    b = b_amp * (np.sum(
        sign[:8, None] * np.tanh((vd.ravel()[None, :] - x[1::2, None])
                                 / params["folder_b_width_v"]), axis=0) - 1.0)
    return a.reshape(vd.shape), b.reshape(vd.shape)


def fine_inputs(vd, params, trim=TRIM_MID, ctrim=None):
    """Input of every fine comparator at inputs vd, noise left out.

    Row n holds cos(angle) A + sin(angle) B + offset of comparator n, which
    decides 1 when it is positive. The offsets are the trimmed ones when the
    eight comparator trim codes are given.
    """
    a, b = folded_signals(vd, params, trim)
    if ctrim is None:
        offsets = [params[f"fine_offset_v_{n}"] for n in range(FINE)]
    else:
        offsets = trimmed_offsets(params, ctrim)
    rows = []
    for n in range(FINE):
        angle = math.radians(params[f"fine_angle_deg_{n}"])
        rows.append(math.cos(angle) * a + math.sin(angle) * b + offsets[n])
    return np.array(rows)


def ctrim_fields(code):
    """Sign bit and magnitude of one comparator's 6-bit trim code."""
    if isinstance(code, (bool, np.bool_)) or int(code) != code or not 0 <= code < 64:
        raise ValueError(f"comparator trim code {code!r} is not a 6-bit code")
    code = int(code)
    return code >> 5, code & CTRIM_MAX


def trimmed_offsets(params, ctrim):
    """Offset (V) left at each fine comparator's input at trim codes ctrim.

    Sign 1 sinks the trim current from op, so comparator n's offset becomes
    fine_offset_v_n - m ctrim_step_v_n, and sign 0 adds it instead.
    """
    if len(ctrim) != FINE:
        raise ValueError(f"{len(ctrim)} comparator trim codes, {FINE} expected")
    offsets = np.zeros(FINE)
    for n, code in enumerate(ctrim):
        sign, magnitude = ctrim_fields(code)
        offsets[n] = (params[f"fine_offset_v_{n}"]
                      + (-1 if sign else 1) * magnitude * params[f"ctrim_step_v_{n}"])
    return offsets


def exact_angles(width_lsb):
    """Angles (degrees) that place every inner fine threshold exactly on
    ideal tanh folds of this width (in LSB).

    22.5 n degrees is exact only for sinusoidal folds. Comparator 1 is
    solved at k = 33, and the symmetry of the folds gives the others.
    """
    if not width_lsb > 0:
        raise ValueError("width must be positive")
    k = 33.0
    a = sum((-1) ** j * math.tanh((k - 8 * j) / width_lsb) for j in range(9))
    b = sum((-1) ** j * math.tanh((k - 8 * j - 4) / width_lsb) for j in range(8)) - 1
    first = math.degrees(math.atan2(a, -b))
    return [0.0, first, 45.0, 90.0 - first, 90.0, 90.0 + first, 135.0,
            180.0 - first]


# -----------------------------------------------------------------------------
# Ideal parameters
# -----------------------------------------------------------------------------

# A 1.5 LSB step keeps the end folds, which lack one neighbouring pair,
# within 0.004 LSB of their ideal thresholds.
IDEAL_WIDTH_LSB  = 1.5
IDEAL_AMP_V      = 0.1
IDEAL_TRIM_STEP  = 0.01
IDEAL_CTRIM_STEP = 0.6e-3       # V at the comparator input


def ideal_parameters(lsb=LSB):
    params = {"lsb_v": lsb}
    for k in range(QUADS):
        params[f"ladder_threshold_v_{k}"] = (4 * k - MID_CODE) * lsb
    for k in range(QUADS):
        params[f"quad_offset_v_{k}"] = 0.0
    params.update({
        "folder_a_amp_v":   IDEAL_AMP_V,
        "folder_b_amp_v":   IDEAL_AMP_V,
        "folder_a_width_v": IDEAL_WIDTH_LSB * lsb,
        "folder_b_width_v": IDEAL_WIDTH_LSB * lsb,
        "trim_step":        IDEAL_TRIM_STEP,
        "folder_pole_hz":   math.inf,
        "array_pole_hz":    math.inf,
    })
    for n, angle in enumerate(exact_angles(IDEAL_WIDTH_LSB)):
        params[f"fine_angle_deg_{n}"] = angle
    for n in range(8):
        params[f"fine_offset_v_{n}"] = 0.0
    for n in range(8):
        params[f"ctrim_step_v_{n}"] = IDEAL_CTRIM_STEP
    for i in range(1, 8):
        params[f"coarse_offset_v_{i}"] = 0.0
    # threshold 34, where the calibration input sits (T34 less T30)
    params.update({"noise_v": 0.0, "cal_level_v": 2 * lsb, "seed": 1.0})
    return check_params(params)


IDEAL = ideal_parameters()


# -----------------------------------------------------------------------------
# Stimuli
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sine:
    """Sine at Vd, phase zero at the first recorded sample."""

    frequency_hz: float
    amplitude_dbfs: float
    samples: int
    cycles: int = 0          # whole periods in the record, 0 if not coherent

    @property
    def amplitude_v(self):
        return FULL_SCALE / 2 * 10 ** (self.amplitude_dbfs / 20)

    def text(self):
        return f"sine {self.frequency_hz!r} {self.amplitude_v!r}\n"


@dataclass(frozen=True)
class Levels:
    """One Vd value a sample, each applied from the falling clock edge
    before its sampling edge."""

    values: tuple

    @property
    def samples(self):
        return len(self.values)

    def text(self):
        return (f"levels {len(self.values)}\n"
                + "".join(f"{value!r}\n" for value in self.values))


def coherent_sine(target_hz, amplitude_dbfs=-0.5, samples=4096,
                  sample_rate=SAMPLE_RATE):
    frequency, cycles = coherent_frequency(target_hz, samples, sample_rate)
    return Sine(frequency, float(amplitude_dbfs), int(samples), int(cycles))


def levels(values):
    values = as_volts(values, "levels")
    return Levels(tuple(float(value) for value in values))


def ramp(start_v, stop_v, samples):
    """Slow ramp, one level a sample, start and stop included."""
    if samples < 2:
        raise ValueError("a ramp needs at least two samples")
    return levels(np.linspace(start_v, stop_v, int(samples)))


# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found on PATH")
    return path


def period_override(sample_rate):
    """iverilog option that sets the model's clock period, none at the
    nominal rate."""
    if not sample_rate > 0:
        raise ValueError(f"sample rate {sample_rate!r} is not positive")
    if sample_rate == SAMPLE_RATE:
        return ()
    return (f"-P{TOP}.PERIOD_NS={1e9 / sample_rate!r}",)


def image_name(sample_rate):
    if sample_rate == SAMPLE_RATE:
        return IMAGE
    return f"model_{sample_rate / 1e6:g}msps.vvp"


def build(folder, sources=SOURCES, image=IMAGE, options=()):
    """Compile sources into folder/image with iverilog -g2012, once for the
    sources and options as they are. Any message from iverilog is an
    error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / image
    stamp = folder / (image + ".sources")
    digest = hashlib.sha256()
    for source in sources:
        digest.update(str(source).encode() + b"\0" + Path(source).read_bytes())
    for option in options:
        digest.update(b"\1" + option.encode())
    digest = digest.hexdigest()
    if target.exists() and stamp.exists() and stamp.read_text() == digest:
        return target.resolve()

    result = subprocess.run(
        [_tool("iverilog"), "-g2012", *options, "-o", str(target),
         *map(str, sources)],
        capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or output:
        target.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{output}")
    stamp.write_text(digest)
    return target.resolve()


def execute(image, plusargs, folder, quiet=True):
    """Run a compiled image in folder and return what it printed. A non-zero
    exit, or any output at all when quiet, is an error."""
    result = subprocess.run(
        [_tool("vvp"), "-n", str(image), *plusargs],
        capture_output=True, text=True, cwd=folder)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or (quiet and output):
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{output}")
    return result.stdout


def simulate(folder, params_file, stimulus_file, record_file, edges,
             sample_rate=SAMPLE_RATE):
    """Run the model on files already written in folder."""
    execute(build(folder, image=image_name(sample_rate),
                  options=period_override(sample_rate)),
            [f"+params={params_file}", f"+stimulus={stimulus_file}",
             f"+record={record_file}", f"+edges={int(edges)}"],
            folder)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelRun:
    """Codes of a run after calibration, sample n first."""

    codes: np.ndarray
    vd: np.ndarray               # Vd at each sampling edge
    trim: int                    # trim code after calibration
    calibration_cycles: int      # first edge after reset to cal_done
    start_edge: int              # sampling edge of sample 0
    ctrim: tuple                 # 6-bit trim code of each comparator after calibration


def _bits(text, width, what, edge):
    if len(text) != width or set(text) - {"0", "1"}:
        raise ModelError(f"{what} is {text} at edge {edge}, not {width} known bits")
    return int(text, 2)


def parse_record(path, samples):
    """Codes of `samples` samples from a record, LATENCY edges after each
    sampling edge."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: the model wrote no record")

    release = start = None
    edges = {}
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if ended or not fields:
            raise ModelError(f"{path}:{number}: unexpected line {line!r}")
        try:
            if fields[0] == "release_edge" and len(fields) == 2:
                release = int(fields[1])
            elif fields[0] == "start_edge" and len(fields) == 2:
                start = int(fields[1])
            elif fields[0] == "edge" and len(fields) == 9:
                edge = int(fields[1])
                edges[edge] = (
                    float(fields[2]),
                    _bits(fields[3], 6, "code", edge),
                    _bits(fields[4], 1, "cal_en", edge),
                    _bits(fields[5], 1, "cal_done", edge),
                    _bits(fields[6], 4, "trim", edge),
                    _bits(fields[7], 1, "zero", edge),
                    _bits(fields[8], 48, "ctrim", edge),
                )
            elif fields == ["end"]:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from None

    if not ended:
        raise ModelError(f"{path}: record ends before its last edge")
    if release is None or start is None:
        raise ModelError(f"{path}: reset release or start edge missing")

    done = [edge for edge in sorted(edges) if edges[edge][3] == 1]
    if not done:
        raise ModelError(f"{path}: cal_done never rose")
    wanted = [start + n + LATENCY for n in range(samples)]
    absent = [edge for edge in wanted + [start + n for n in range(samples)]
              if edge not in edges]
    if absent:
        raise ModelError(f"{path}: edges {absent[0]} and on missing")
    invalid = [edge for edge in wanted if edges[edge][3] != 1]
    if invalid:
        raise ModelError(f"{path}: code at edge {invalid[0]} read before cal_done")
    after = [edges[edge] for edge in range(done[0], max(edges) + 1) if edge in edges]
    trims = {fields[4] for fields in after}
    if len(trims) != 1:
        raise ModelError(f"{path}: trim moved after cal_done")
    if any(fields[5] for fields in after):
        raise ModelError(f"{path}: zero high after cal_done")
    ctrims = {fields[6] for fields in after}
    if len(ctrims) != 1:
        raise ModelError(f"{path}: comparator trim moved after cal_done")
    ctrim = ctrims.pop()

    return ModelRun(
        codes=np.array([edges[edge][1] for edge in wanted], dtype=np.int64),
        vd=np.array([edges[start + n][0] for n in range(samples)]),
        trim=trims.pop(),
        calibration_cycles=done[0] - release,
        start_edge=start,
        ctrim=tuple((ctrim >> 6 * n) & 0x3F for n in range(FINE)),
    )


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, params, stimulus, cycles=None, name="run",
        sample_rate=SAMPLE_RATE):
    """Reset, calibrate and convert `cycles` samples of the stimulus
    (default: its own length) with the model and the logic in Icarus,
    clocked at sample_rate."""
    folder = Path(folder)
    cycles = stimulus.samples if cycles is None else int(cycles)
    if cycles < 1:
        raise ValueError("need at least one cycle")
    if isinstance(stimulus, Levels) and cycles > stimulus.samples:
        raise ValueError(f"{cycles} cycles asked of {stimulus.samples} levels")

    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / f"{name}.params"
    stimulus_file = folder / f"{name}.stimulus"
    record_file = folder / f"{name}.record"
    write_params(params_file, params)
    stimulus_file.write_text(stimulus.text())
    record_file.unlink(missing_ok=True)

    simulate(folder, params_file.name, stimulus_file.name, record_file.name,
             cycles + LATENCY, sample_rate)
    return parse_record(record_file, cycles)


def sine_sndr(folder, params, target_hz, amplitude_dbfs=-0.5, samples=4096,
              name="sine", sample_rate=SAMPLE_RATE):
    """SNDR of a coherent sine through the model: (SineSpectrum, ModelRun)."""
    stimulus = coherent_sine(target_hz, amplitude_dbfs, samples, sample_rate)
    result = run(folder, params, stimulus, name=name, sample_rate=sample_rate)
    return analyze_codes(result.codes, stimulus.cycles), result


def thresholds(folder, params, step_lsb=1 / 64, name="thresholds"):
    """The 63 transition levels (V) of the model after calibration.

    A ramp of step_lsb steps from -32 to +32 LSB, noise off, sits half a
    step off every ideal threshold. Threshold k lies at the ramp start plus
    the count of samples below code k, which equals the transition of a
    monotonic code and stays defined for one that is not.
    """
    quiet = dict(check_params(params), noise_v=0.0)
    lsb = quiet["lsb_v"]
    count = round(N_CODES / step_lsb)
    if not math.isclose(count * step_lsb, N_CODES) or count < N_CODES:
        raise ValueError("step_lsb must divide 64 LSB")
    values = lsb * (-MID_CODE + (np.arange(count) + 0.5) * step_lsb)
    result = run(folder, quiet, levels(values), name=name)
    below = np.array([np.count_nonzero(result.codes < k) for k in range(1, N_CODES)])
    return lsb * (-MID_CODE + below * step_lsb)
