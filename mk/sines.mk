# =============================================================================
# sines.mk     Transistor sines at tt, outside CI
# =============================================================================

BUILD ?= build

SINES_CONFIG := sines/spanfold_sines.toml
SINES_OUT    := $(BUILD)/sines

.PHONY: sines

# Two 512-sample runs of the whole converter, 43 to 44 min each at one
# thread. signoff sim judges their rows and fails on a miss. CI leaves them
# out (design note 57).
sines: cosim layout
	signoff sim $(SINES_CONFIG) sine10 sine25 --corner tt -j 2 --out $(SINES_OUT)
