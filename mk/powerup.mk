# =============================================================================
# powerup.mk     Calibration after power-up, outside CI
# =============================================================================

BUILD ?= build

POWERUP_CONFIG := powerup/spanfold_powerup.toml
POWERUP_OUT    := $(BUILD)/powerup

.PHONY: powerup

# At tt, ss_cold and ff_hot, a start from 0 V with rst_n released after the
# datasheet's wait and one with rst_n released 100 ns after the supplies, the
# failing case, each against a start from the settled operating point, in
# six processes. signoff sim judges the rows and fails on a miss; the misses
# that stand are listed in signoff/pending.
powerup: cosim layout
	signoff sim $(POWERUP_CONFIG) powerup powerup_early \
	    --corner tt,ss_cold,ff_hot -j 6 --out $(POWERUP_OUT)
