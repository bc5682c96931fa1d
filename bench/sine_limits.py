#!/usr/bin/env python3
# =============================================================================
# sine_limits.py     SNDR limits of the transistor sines
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.tables import printed  # noqa: E402

# bench, row, least SNDR in dB
LIMITS = (("sine10", "sine_sndr_10mhz", 34.0),
          ("sine25", "sine_sndr_25mhz", 35.0))


def judge(run):
    """Lines of the verdict and the number of rows not met. A run without
    its figure counts as not met."""
    lines, misses = [], 0
    for bench, row, least in LIMITS:
        log = os.path.join(run, "spec", bench, "tt", "post.log")
        sndr = printed(log).get("sndr_db") if os.path.isfile(log) else None
        if sndr is None:
            lines.append(f"{row}: no sndr_db in {log}, not met")
            misses += 1
        elif sndr < least:
            lines.append(f"{row}: {sndr:.2f} dB against at least {least:g} dB, missed")
            misses += 1
        else:
            lines.append(f"{row}: {sndr:.2f} dB against at least {least:g} dB, met")
    return lines, misses


def main():
    if len(sys.argv) != 2:
        print("usage: sine_limits.py RUN_FOLDER", file=sys.stderr)
        return 2
    lines, misses = judge(sys.argv[1])
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
