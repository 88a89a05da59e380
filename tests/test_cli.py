"""The command line refuses an --out it cannot use, with a one-line error and exit 2, writing
nothing (issue: a user's view)."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT


def run(*args):
    return subprocess.run([sys.executable, "-m", "ladder", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def _one_line_refusal(p, what):
    assert p.returncode == 2, p.stderr
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("ladder: error: --out") and what in lines[0], p.stderr
    assert "Traceback" not in p.stderr


def test_out_that_is_a_file(tmp_path):
    f = tmp_path / "afile"
    f.write_text("x")
    _one_line_refusal(run("compile", "--taps", "16", "--no-layout", "--out", str(f)), "is a file")
    assert f.read_text() == "x" and sorted(os.listdir(tmp_path)) == ["afile"]


def test_out_under_a_file(tmp_path):
    f = tmp_path / "afile"
    f.write_text("x")
    _one_line_refusal(run("compile", "--taps", "16", "--no-layout", "--out", str(f / "sub" / "b")), "under a file")
    assert sorted(os.listdir(tmp_path)) == ["afile"]


def test_out_not_writable(tmp_path):
    # root may write into a mode-555 folder; /proc refuses everyone
    if os.geteuid() != 0:
        ro = tmp_path / "ro"
        ro.mkdir()
        ro.chmod(0o555)
        target = ro / "a" / "b"
    else:
        target = "/proc/ladder_out_test/a"
    _one_line_refusal(run("compile", "--taps", "16", "--no-layout", "--out", str(target)), "not writable")
    assert not os.path.exists(str(target))


def test_out_new_nested_folder_is_made(tmp_path):
    out = tmp_path / "a" / "b"
    p = run("compile", "--taps", "16", "--no-layout", "--out", str(out))
    assert p.returncode == 0, p.stderr
    assert (out / "ladder16.sim.spice").is_file()


@pytest.mark.parametrize("taps", ["17", "x"])
def test_bad_taps_still_refused_first(tmp_path, taps):
    f = tmp_path / "afile"
    f.write_text("x")
    p = run("compile", "--taps", taps, "--no-layout", "--out", str(f))
    assert p.returncode == 2 and "Traceback" not in p.stderr


def test_out_with_a_space_refused_before_writing(tmp_path):
    out = tmp_path / "a b"
    _one_line_refusal(run("compile", "--taps", "16", "--no-layout", "--out", str(out)), "absolute path")
    assert not out.exists()
