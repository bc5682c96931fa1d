# =============================================================================
# sines.mk     Transistor sines at tt, outside CI
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

SINES_OUT := $(BUILD)/sines

.PHONY: sines

# Two 512-sample runs of the whole converter, about 46 min each at one
# thread, judged by bench/sine_limits.py. CI leaves them out (design note 57).
sines: cosim layout
	signoff sim signoff/spanfold.toml sine10 sine25 --corner tt -j 2 --out $(SINES_OUT)
	$(PYTHON) bench/sine_limits.py $(SINES_OUT)
