import sys
from pathlib import Path

# the tests' own helpers, and scripts/ for the modules that its scripts import
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
