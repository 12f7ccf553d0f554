# ------------------------------------------------------------------
# conftest.py: import paths for the project's scripts
# ------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "scripts"):
    sys.path.insert(0, str(ROOT / folder))
