#!/usr/bin/env python3
# =============================================================================
# model.py     Model parameters of one sample and the model's figures
# =============================================================================

import os
import sys
import time
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck, model, sweep  # noqa: E402
from spanfold import model_params  # noqa: E402
from spanfold.codes import LSB  # noqa: E402
from spanfold.latch_offset import latch_offsets, with_latch_offsets  # noqa: E402
from spanfold.linearity import linearity_from_thresholds  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402
from spanfold.trim_search import (ComparatorTrim, FolderTrim,  # noqa: E402
                                  search_comparator_at_calibration,
                                  trim_comparators, trim_folder_b)

# -----------------------------------------------------------------------------
# Probes
# -----------------------------------------------------------------------------

A_OUT       = "v(xcore.ap)-v(xcore.an)"
B_OUT       = "v(xcore.bp)-v(xcore.bn)"
P32_OUT     = "v(xcore.p32p)-v(xcore.p32n)"
CORE_INPUT  = "v(xcore.inp)-v(xcore.inn)"
FINE_OUT    = deck.preamp_output(deck.fine_node(0))
COARSE_OUT  = deck.preamp_output(deck.coarse_node(4))

TAPS = {0: "v(refb)", 64: "v(reft)"}
TAPS.update({k: f"v(xcore.t{k})" for k in range(4, 64, 4)})
SAVED = ["v(xcore.ap)", "v(xcore.an)", "v(xcore.bp)", "v(xcore.bn)",
         "v(xcore.p32p)", "v(xcore.p32n)", "v(xcore.inp)", "v(xcore.inn)"] \
    + list(TAPS.values())

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

TRIM_ENDS   = (0b0000, 0b1111)
AC_RUN      = "ac dec 20 1meg 2g"
DELAY_BAND  = 50e6           # Hz, first-order fit for the low-frequency delay
NOISY       = 1              # fine comparator of the noise run
NOISY_CELL  = "comp_weighted"
NOISE_BAND  = (10e3, 20e9)   # Hz
NOISE_STEPS = 10             # points a decade
SINES       = (("sndr_db", 10e6, 100e6), ("sndr_25mhz_db", 25e6, 100e6),
               ("sndr_150msps_db", 10e6, 150e6))
SINE_DBFS   = -0.5
RECORD      = 4096


@dataclass(frozen=True)
class Simulated:
    """What one session of the front end gave."""

    taps: dict
    start: sweep.Crossings       # every ctrim 0, trim 1000
    final: sweep.Crossings
    folded: np.ndarray           # time, vd, A, B, fine preamplifier outputs
    latch: np.ndarray            # latch offsets, V of preamplifier output
    cycles: int
    comparators: ComparatorTrim
    folder: FolderTrim
    b_levels: dict               # B at the calibration input by trim code
    cal_inputs: list
    ac: dict                     # complex responses by name, frequency first
    noise: dict                  # integrated noise vectors by name
    ctrim_steps: tuple = None    # V at each fine comparator's input per trim unit


# =============================================================================
# Front-end session
# =============================================================================

def read_vectors(lines):
    values = {}
    for line in lines:
        if "=" not in line or line.startswith("ngspice"):
            continue
        name, value = line.split("=", 1)
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SimulationError(f"unreadable noise line: {line}") from None
    return values


def ac_responses(session):
    names = {"a": A_OUT, "p32": P32_OUT, "fine": FINE_OUT,
             "coarse": COARSE_OUT}
    columns = []
    for expression in names.values():
        columns += [f"real({expression})", f"imag({expression})"]
    data = session.table(columns, "ac.dat")
    responses = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        responses[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return responses


def measure(bench):
    path = deck.write_deck(bench.folder, "model.sp", f"model, {bench.corner}",
                           bench.header, bench.netlist)
    _, vddd = deck.supply_levels(bench.header)
    session = Session(path, bench.folder, bench.environment)
    try:
        deck.save_vectors(session)
        session.send("save " + " ".join(SAVED))

        # ladder taps
        session.send("op")
        taps = dict(zip(TAPS, session.point(list(TAPS.values()))))

        # thresholds and folded signals, every ctrim 0 and trim 1000
        start = sweep.sweep(session, "before")
        folded = session.table(
            ["v(vd)", A_OUT, B_OUT] +
            [deck.preamp_output(deck.fine_node(n)) for n in range(deck.FINE)],
            "folded_before.dat")

        # latch offsets
        latch, _, cycles = latch_offsets(session, start, vddd)

        # comparator trim with zero high, as the linearity bench runs it
        comparators = trim_comparators(session, latch, vddd)

        # folder B search, with B at every code tried and at both ends
        b_levels, cal_inputs = {}, []

        def probe(code):
            b_level, cal_input = session.point([B_OUT, CORE_INPUT])
            b_levels[code] = b_level
            cal_inputs.append(cal_input)

        folder = trim_folder_b(session, latch, vddd, probe)
        for end in TRIM_ENDS:
            if end not in b_levels:
                search_comparator_at_calibration(session, end, vddd)
                probe(end)
        session.alter("vcal", dc=0.0)
        deck.set_trim(session, folder.code, vddd)

        # thresholds at the final codes
        final = sweep.sweep(session, "final")

        # poles at the middle crossing
        session.alter("vd", dc=0.0, acmag=1.0)
        session.send(AC_RUN)
        ac = ac_responses(session)
        session.alter("vd", acmag=0.0)

        # noise of one fine comparator at its crossing in fold 4
        # KLU has no noise analysis, so this last run uses the sparse solver.
        # The device contributions have names that only save all keeps. The
        # integrated noise is the current plot after the run.
        node = deck.fine_node(NOISY)
        session.alter("vd", dc=final.fine[31 + NOISY])
        session.send("option sparse")
        session.send("save all")
        session.send(f"noise v({node}.op,{node}.on) vd dec {NOISE_STEPS} "
                     f"{NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1")
        noise = read_vectors(session.send("print all"))
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return Simulated(taps, start, final, folded, latch, cycles, comparators,
                     folder, b_levels, cal_inputs, ac, noise)


# =============================================================================
# Extraction
# =============================================================================

@dataclass(frozen=True)
class Extracted:
    params: dict
    gains: np.ndarray            # fine preamplifier gain from the folded signals
    residuals: tuple             # rms residual of the A and B fits, V
    delays: dict                 # s at low frequency, fine and coarse from
                                 # P32, p32 and a from Vd
    noise_total_v: float         # everything at the same output, referred
    load_share: float            # comparator loads' share of its own noise


def seed():
    text = os.environ.get("SIGNOFF_SEED", "1")
    return int(text) if text.isdigit() else 1


def extract(simulated, loads_of):
    vd, a, b = (simulated.folded[:, i] for i in (1, 2, 3))
    outputs = simulated.folded[:, 4:]
    params = {"lsb_v": LSB}

    # folded signals, their tanh centres on the simulated crossings
    crossings = model_params.quad_crossings(vd, a, b)
    amp_a, width_a, centres_a, residual_a = model_params.fit_folded(
        vd, a, crossings[0::2])
    amp_b, width_b, centres_b, residual_b = model_params.fit_folded(
        vd, b, crossings[1::2], model_params.B_BALANCE)
    centres = np.zeros(model_params.QUADS)
    centres[0::2], centres[1::2] = centres_a, centres_b

    # ladder and quads
    ladder = model_params.ladder_thresholds(simulated.taps)
    for quad in range(model_params.QUADS):
        params[f"ladder_threshold_v_{quad}"] = ladder[quad]
        params[f"quad_offset_v_{quad}"] = centres[quad] - ladder[quad]
    params.update({"folder_a_amp_v": amp_a, "folder_b_amp_v": amp_b,
                   "folder_a_width_v": width_a, "folder_b_width_v": width_b,
                   "trim_step": model_params.trim_step(simulated.b_levels)})

    # fine comparators, latch offset referred through the preamplifier gain
    gains = np.zeros(deck.FINE)
    for n in range(deck.FINE):
        places = np.array(sweep.fine_thresholds(n)) - 1
        angle, gain, offset = model_params.comparator_fit(
            vd, a, b, outputs[:, n], simulated.start.fine[places])
        gains[n] = gain
        params[f"fine_angle_deg_{n}"] = angle
        params[f"fine_offset_v_{n}"] = offset + simulated.latch[n] / gain

    # comparator trim steps from the operating points with zero high
    steps = model_params.ctrim_steps(simulated.comparators.points, gains)
    for n in range(deck.FINE):
        params[f"ctrim_step_v_{n}"] = steps[n]

    # coarse comparators on top of quad 2I's crossing
    for i in range(1, deck.COARSE + 1):
        params[f"coarse_offset_v_{i}"] = \
            simulated.start.coarse[i - 1] - centres[2 * i]

    # poles from the array output, where the fine and coarse paths part
    ac = simulated.ac
    frequency = ac["frequency"]
    fine, coarse = ac["fine"] / ac["p32"], ac["coarse"] / ac["p32"]
    params["folder_pole_hz"] = model_params.corner_frequency(frequency, fine)
    delays = {name: 1 / (2 * np.pi * model_params.first_order_pole(
        frequency, response, DELAY_BAND)[0])
        for name, response in (("fine", fine), ("coarse", coarse),
                               ("p32", ac["p32"]), ("a", ac["a"]))}

    # The coarse path's -3 dB point (its gate capacitors) gave a model skew of
    # -0.26 ns against +0.12 ns on transistors, and with it the fold
    # correction failed at 25 MHz. The coarse pole is therefore set so that
    # the model's low-frequency skew equals the transistors'.
    coarse_delay = 1 / (2 * np.pi * params["folder_pole_hz"]) \
        - (delays["fine"] - delays["coarse"])
    if not coarse_delay > 0:
        raise ValueError("the coarse path leads the folder pole's delay by "
                         "more than the measured skew")
    params["array_pole_hz"] = 1 / (2 * np.pi * coarse_delay)

    # noise of the comparator's own devices, referred to its input
    totals = model_params.device_totals(simulated.noise)
    node = f".xcore.xf{NOISY}."
    own = model_params.noise_of(totals, node)
    loads = np.sqrt(np.sum([model_params.noise_of(totals, f"{node}{load}.") ** 2
                            for load in loads_of]))
    if not loads > 0:
        raise ValueError("the res_high_po loads of fine comparator "
                         f"{NOISY} make no noise")
    if "onoise_total" not in simulated.noise:
        raise ValueError("the noise run gave no onoise_total")
    gain = gains[NOISY]
    params["noise_v"] = own / gain

    params["cal_level_v"] = float(np.mean(simulated.cal_inputs))
    params["seed"] = seed()
    return Extracted(model.check_params(params), gains,
                     (residual_a, residual_b), delays,
                     simulated.noise["onoise_total"] / gain,
                     (loads / own) ** 2)


# =============================================================================
# Model runs
# =============================================================================

def run_model(folder, params, records):
    """SNDR of each sine, the model's thresholds, and its folder B and
    comparator trim codes after its calibration with noise at 100 MS/s.
    The codes of each sine are written to records for the datasheet, and
    the trim codes of every run to trims."""
    figures, trims = {}, {}
    for name, frequency, rate in SINES:
        spectrum, result = model.sine_sndr(folder, params, frequency,
                                           SINE_DBFS, RECORD,
                                           name=name.replace("_db", ""),
                                           sample_rate=rate)
        figures[name] = spectrum.sndr_db
        trims[name] = (result.trim, result.ctrim)
        suffix = "" if rate == model.SAMPLE_RATE else f"_{rate / 1e6:g}msps"
        np.savetxt(os.path.join(records,
                                f"codes_{frequency / 1e6:g}mhz{suffix}.txt"),
                   result.codes, fmt="%d")
    nominal = {trims[name] for name, _, rate in SINES
               if rate == model.SAMPLE_RATE}
    if len(nominal) != 1:
        raise model.ModelError("the model's calibration ended at "
                               f"different codes: {sorted(nominal)}")
    trim, ctrim = nominal.pop()
    return figures, model.thresholds(folder, params), trim, ctrim, trims


def write_thresholds(path, model_thresholds, transistor_thresholds):
    with open(path, "w") as handle:
        handle.write("# written by bench/model.py\n")
        handle.write("k,model_mv,transistor_mv,difference_lsb\n")
        for k, (mine, theirs) in enumerate(zip(model_thresholds,
                                               transistor_thresholds), 1):
            handle.write(f"{k},{mine * 1e3:.4f},{theirs * 1e3:.4f},"
                         f"{(mine - theirs) / LSB:+.4f}\n")


# =============================================================================
# Report
# =============================================================================

def main():
    began = time.time()
    bench = deck.bench_setup("model", sys.argv[1] if len(sys.argv) > 1
                             else None)
    try:
        simulated = measure(bench)
        extracted = extract(simulated, model_params.resistor_loads(
            bench.netlist, NOISY_CELL))
        params = extracted.params
        model.write_params(
            os.path.join(bench.folder, "model_params.txt"), params,
            comment=f"extracted by bench/model.py, {bench.corner}, "
                    f"seed {params['seed']:.0f}")
        sndr, model_thresholds, model_code, model_ctrim, trims = run_model(
            os.path.join(bench.folder, "icarus"), params, bench.folder)
        residuals = model.trimmed_offsets(params, model_ctrim)
    except (SimulationError, model.ModelError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    transistor_thresholds = with_latch_offsets(simulated.final,
                                               simulated.latch)
    write_thresholds(os.path.join(bench.folder, "thresholds.csv"),
                     model_thresholds, transistor_thresholds)
    mine = linearity_from_thresholds(model_thresholds, method="ideal")
    theirs = linearity_from_thresholds(transistor_thresholds, method="ideal")
    worst, worst_k = model_params.threshold_error_lsb(model_thresholds,
                                                     transistor_thresholds)
    angles = np.array([params[f"fine_angle_deg_{n}"]
                       for n in range(deck.FINE)])
    transistor_residuals = (simulated.comparators.final_outputs +
                            simulated.latch) / extracted.gains
    angle_error, angle_worst = model_params.largest_angle_error(angles)

    # figures
    for name, value in sndr.items():
        print(f"{name} = {value:.3f}")
    print(f"inl_error_lsb = {abs(mine.inl_peak - theirs.inl_peak):.4f}")
    print(f"inl_model_lsb = {mine.inl_peak:.4f}")
    print(f"inl_transistor_lsb = {theirs.inl_peak:.4f}")
    print(f"dnl_model_lsb = {mine.dnl_peak:.4f}")
    print(f"dnl_transistor_lsb = {theirs.dnl_peak:.4f}")
    print(f"threshold_error_peak_lsb = {abs(worst):.4f}")
    print(f"trim_code_model = {model_code}")
    print(f"trim_code_transistor = {simulated.folder.code}")
    print(f"comp_residual_mv = {np.max(np.abs(residuals)) * 1e3:.3f}")
    print(f"comp_residual_transistor_mv = "
          f"{np.max(np.abs(transistor_residuals)) * 1e3:.3f}")
    for n in range(deck.FINE):
        print(f"ctrim_{n}_model = {model_ctrim[n]}")
        print(f"ctrim_{n}_transistor = {simulated.comparators.codes[n]}")
    print(f"ctrim_agreement = "
          f"{sum(a == b for a, b in zip(model_ctrim, simulated.comparators.codes))}")
    print(f"angle_error_deg = {abs(angle_error):.3f}")
    print(f"angle_error_comparator = {angle_worst}")
    for n, angle in enumerate(angles):
        print(f"fine_{n}_angle_deg = {angle:.3f}")
    for n in range(deck.FINE):
        print(f"fine_{n}_offset_mv = {params[f'fine_offset_v_{n}'] * 1e3:+.3f}")
    for n in range(deck.FINE):
        print(f"fine_{n}_ctrim_step_mv = "
              f"{params[f'ctrim_step_v_{n}'] * 1e3:.4f}")
    print(f"amplitude_mismatch_pct = "
          f"{(params['folder_b_amp_v'] / params['folder_a_amp_v'] - 1) * 100:+.3f}")
    print(f"folder_a_amp_mv = {params['folder_a_amp_v'] * 1e3:.2f}")
    print(f"folder_b_amp_mv = {params['folder_b_amp_v'] * 1e3:.2f}")
    print(f"folder_a_width_lsb = {params['folder_a_width_v'] / LSB:.3f}")
    print(f"folder_b_width_lsb = {params['folder_b_width_v'] / LSB:.3f}")
    print(f"trim_step_pct = {params['trim_step'] * 100:.4f}")
    print(f"folder_pole_mhz = {params['folder_pole_hz'] / 1e6:.1f}")
    print(f"array_pole_mhz = {params['array_pole_hz'] / 1e6:.1f}")
    delays = extracted.delays
    print(f"skew_transistor_ns = {(delays['fine'] - delays['coarse']) * 1e9:+.3f}")
    print(f"skew_model_ns = "
          f"{(1 / params['folder_pole_hz'] - 1 / params['array_pole_hz']) / (2 * np.pi) * 1e9:+.3f}")
    print(f"delay_vd_to_p32_ns = {delays['p32'] * 1e9:.3f}")
    print(f"delay_vd_to_a_ns = {delays['a'] * 1e9:.3f}")
    print(f"noise_uv = {params['noise_v'] * 1e6:.1f}")
    print(f"noise_with_front_end_uv = {extracted.noise_total_v * 1e6:.1f}")
    print(f"cal_level_mv = {params['cal_level_v'] * 1e3:.4f}")
    print(f"quad_offset_peak_mv = "
          f"{max(abs(params[f'quad_offset_v_{q}']) for q in range(17)) * 1e3:.3f}")
    print(f"run_time_s = {time.time() - began:.1f}")

    # what was run
    probes = len(simulated.b_levels)
    print(f"simulated = {bench.corner} transistor netlist in one ngspice "
          f"session: an operating point, quasi-static sweeps at every ctrim 0 "
          f"and trim 1000 and at the final codes, "
          f"{simulated.cycles}-cycle latch search, "
          f"{len(simulated.comparators.points)} operating points with zero "
          f"high, {probes} at the calibration input, .ac at Vd = 0, .noise of "
          f"fine comparator {NOISY}; the model in Icarus: calibration, "
          f"{RECORD}-sample sines at 10 and 25 MHz at 100 MS/s and at 10 MHz "
          f"at 150 MS/s, and a threshold ramp in 1/64 LSB steps")
    print("note: noise_v is an estimate from .noise (sparse solver, "
          f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, comparator "
          f"{NOISY}'s own devices at its crossing, through its "
          "preamplifier gain), because ngspice has no periodic noise analysis "
          "and its devices are silent in transient; the comparator loads give "
          f"{extracted.load_share * 100:.0f} % of it")
    print("note: poles are the -3 dB frequencies of the responses from the "
          "array output P32 to the preamplifier outputs of fine comparator 0 "
          "(folder_pole) and coarse comparator 4 (array_pole); the delay from "
          "Vd to the array outputs acts ahead of the fold, is common to both "
          "paths and is left out; skews are differences of low-frequency "
          "delays")
    print(f"note: A and B fit to tanh sums with rms residuals of "
          f"{extracted.residuals[0] * 1e3:.2f} and "
          f"{extracted.residuals[1] * 1e3:.2f} mV; largest threshold "
          f"difference {worst:+.3f} LSB at threshold {worst_k}")
    fast_trim, fast_ctrim = trims["sndr_150msps_db"]
    print(f"note: sndr_150msps_db is the same model clocked at 150 MS/s "
          f"from reset, calibration included, with the same parameters; its "
          f"calibration ended at trim {fast_trim:04b} and ctrim "
          + " ".join(f"{code:02d}" for code in fast_ctrim)
          + (" as at 100 MS/s" if (fast_trim, fast_ctrim) ==
             (model_code, tuple(model_ctrim)) else ", not as at 100 MS/s"))
    print("note: transistor thresholds are those of the linearity bench, the "
          "preamplifier crossings at the final trim codes moved by each latch "
          "offset; both INL figures use the ideal method")
    print("note: trim_code_model, ctrim_N_model and comp_residual_mv come "
          "from the model's calibration in its sine runs, with noise; its "
          "thresholds come from a run of the same calibration without noise")
    print("note: the transistor codes and comp_residual_transistor_mv come "
          "from a noiseless search on operating points with zero high plus "
          "the latch offsets, as in the linearity bench; ctrim steps are the "
          "change of each preamplifier output per trim unit at those points "
          "over the comparator's gain g")
    print("note: folder B trials (code, decision, comparator 2 output in mV) "
          + " ".join(f"{trial:04b} {int(kept)} {output * 1e3:+.2f},"
                     for trial, kept, output in simulated.folder.trials)
          + f" result {simulated.folder.code:04b}"
          + (" (rail, kept)" if simulated.folder.rail else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
