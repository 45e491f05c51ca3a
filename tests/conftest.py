"""Test set-up."""

import sys
from pathlib import Path

# Import lorset from the work tree without installing it
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
