#!/usr/bin/env python3
# =============================================================================
# fft.py          SNDR of the ideal quantizer on a full-scale sine
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spanfold.spectrum import analyze_codes, coherent_frequency, ideal_sine_codes  # noqa: E402

N_SAMPLES = 4096
TARGET_HZ = 10e6


def main():
    try:
        _, cycles = coherent_frequency(TARGET_HZ, N_SAMPLES)
        result = analyze_codes(ideal_sine_codes(N_SAMPLES, cycles), cycles)
    except Exception as error:  # noqa: BLE001
        print(f"fft.py: {error}", file=sys.stderr)
        return 1

    print(f"ideal_sndr_db = {result.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
