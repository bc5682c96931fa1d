# =============================================================================
# conftest.py     Project root on sys.path for the tests
# =============================================================================

import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
