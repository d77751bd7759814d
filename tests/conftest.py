import sys
from pathlib import Path

# Plain `pytest` puts only tests/ on the path, so add the root for `measure`.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
