# =============================================================================
# frontend.py     Former front-end module, names kept for old callers
# =============================================================================
# The code lives in deck, session, sweep, latch_offset and trim_search. This
# module only re-exports it, so that scripts written against the old single
# module keep running while branches are merged.

from spanfold import deck
from spanfold.deck import (BENCH_SOURCES, CELLS, CLOCK_EDGE,  # noqa: F401
                           CLOCK_PERIOD, COARSE, CORE, DRIVEN, FINE,
                           MARK_WIDTH, PROBED, ROOT, SOURCES, STEP_START,
                           STEP_TIME, TRIM_BITS, TRIM_MID, Bench,
                           MissingCellError, bench_setup, check_cells,
                           coarse_node, core_instance, defined_cells,
                           fine_node, library_netlist, preamp_output,
                           save_vectors, set_clock, set_trim,
                           spice_environment, subckt_ports, supply_levels,
                           trim_levels)
from spanfold.latch_offset import (DISCARD, FIRST_STEP, MOST,  # noqa: F401
                                   PAUSE, REACH, RESOLUTION, FlipSearch,
                                   latch_offsets, set_marks,
                                   with_latch_offsets)
from spanfold.session import (FAILURE, Session,  # noqa: F401
                              SimulationError, failure)
from spanfold.sweep import (COARSE_WINDOW, MATCH_WINDOW,  # noqa: F401
                            SWEEP_SPAN, SWEEP_STEP, SWEEP_TIME, THRESHOLDS,
                            Crossings, both_directions, coarse_thresholds,
                            fine_comparator, fine_directions,
                            fine_thresholds, ideal_vd, match_crossings,
                            split_sweep, strictly_monotonic, sweep,
                            sweep_points)
from spanfold.trim_search import (calibration_decision,  # noqa: F401
                                  search_comparator_at_calibration, search_trim)


# The old deck_text and write_deck also returned the cells they had taken
# from spice/. A missing cell now raises MissingCellError instead, so the
# list kept for old callers is always empty.

def deck_text(title, header, netlist):
    return deck.deck_text(title, header, netlist), []


def write_deck(folder, name, title, header, netlist):
    return deck.write_deck(folder, name, title, header, netlist), []


def note_missing_cells(missing):
    if missing:
        print("note: cells taken from spice/ as the netlist file lacks them: "
              + " ".join(missing))
