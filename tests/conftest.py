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


# The cases an issue gives under ../shared/cases/ (CI runs in a fresh clone with a copy of
# shared/ beside it). A case that is not there fails the test that runs it, never a skip.
SHARED_CASES = os.environ.get("LADDER_SHARED_CASES",
                              os.path.join(os.path.dirname(ROOT), "shared", "cases"))


def shared_case(*parts):
    """Path of a file of a case under ../shared/cases/; missing fails."""
    path = os.path.join(SHARED_CASES, *parts)
    assert os.path.isfile(path), (f"case file missing: {path} (CI runs with a copy of shared/ "
                                  f"beside the clone; set LADDER_SHARED_CASES elsewhere)")
    return path
