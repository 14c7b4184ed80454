import sys
from pathlib import Path

# The measurement scripts run as `python3 tools/NAME.py` and import their neighbours.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
