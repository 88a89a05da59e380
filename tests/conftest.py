import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
BUILD16 = os.environ.get("LADDER_BUILD16", os.path.join(ROOT, "build", "ladder16"))


def need(path):
    """Flow outputs the tests read: missing means the flow did not run, which fails."""
    assert os.path.exists(path), f"flow output missing (run `make` first): {path}"
    return path
