"""Where the kit and the tools are. Every step asks here, and fails clearly when one is missing."""
import os
import re
import shutil
import subprocess

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    r = os.environ.get("PDK_ROOT")
    if not r or not os.path.isdir(r):
        raise KitError("PDK_ROOT is not set or is not a folder")
    return r


def kit_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported: this compiler targets {KIT} only")
    d = os.path.join(pdk_root(), kit)
    if not os.path.isdir(d):
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({d})")
    return d


def tech(*parts, kit=KIT):
    p = os.path.join(kit_dir(kit), "libs.tech", *parts)
    if not os.path.exists(p):
        raise KitError(f"kit file missing: {p}")
    return p


def tool(name):
    p = shutil.which(name)
    if not p:
        raise KitError(f"{name} not found on PATH")
    return p


def python_exe():
    """The Python that runs the kit's run_drc.py / run_lvs.py (has the klayout module)."""
    p = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not p or not os.path.exists(p):
        raise KitError("PYTHON_EXE not found")
    return p


def klayout_env(tmpdir, kit=KIT):
    """Environment of one KLayout process. tmpdir is the process's own TMPDIR: the kit's PCell
    library writes its preprocessed modules to the temporary directory under fixed names
    (e.g. via_stack_code_pre.py) and removes them, so two KLayout processes sharing one /tmp race
    (seen in CI under make -j8: FileNotFoundError, the library not loaded)."""
    os.makedirs(tmpdir, exist_ok=True)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = tech("klayout", kit=kit)
    env["PDK"] = kit
    env["TMPDIR"] = os.path.abspath(tmpdir)
    return env


# KLayout's own crash handler prints this line (then a backtrace, and "Crash log written to ...")
# and the process exits with the signal's number. Seen with KLayout 0.30.8 here: signal 11 in free()
# while the deep-mode store of a finished DRC deck is destroyed (ladder256, 1 of 6 DRC runs started
# together on 8 cores; and in CI's run of stop 27, where it failed the 256-tap sign-off).
KLAYOUT_CRASH = re.compile(r"^ERROR: Signal number: (\d+)\s*$", re.M)
KLAYOUT_ATTEMPTS = 3        # runs of one deck at most, when KLayout crashed in the earlier ones


def klayout_crash(text):
    """The signal number of a KLayout crash reported in a deck's output, or None."""
    m = KLAYOUT_CRASH.search(text)
    return int(m.group(1)) if m else None


def run_klayout_deck(cmd, out_log, env, timeout, clean, attempts=KLAYOUT_ATTEMPTS):
    """Run a kit deck that starts KLayout (run_drc.py, run_lvs.py), its output into out_log.

    A run in which KLayout crashed decides nothing: its output is kept as <out_log>.crash<k>.txt,
    the run folder is cleaned (clean()) and the whole deck runs again, `attempts` runs at most.
    Returns (the last CompletedProcess, crashes: [{attempt, signal, exit_code, output}]); raises KitError when
    KLayout crashed in every run. Only KLayout's crash line starts a new run: a deck that fails,
    is killed or times out is the caller's to judge, as before."""
    d = os.path.dirname(os.path.abspath(out_log))
    stem = os.path.basename(out_log)
    for f in os.listdir(d):                     # no crash of an earlier call may stand for this one
        if f.startswith(stem + ".crash"):
            os.remove(os.path.join(d, f))
    crashes = []
    for k in range(1, attempts + 1):
        clean()
        with open(out_log, "w") as fh:
            p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               env=env, timeout=timeout)
        with open(out_log, encoding="utf-8", errors="replace") as fh:
            sig = klayout_crash(fh.read())
        if sig is None:
            return p, crashes
        kept = f"{out_log}.crash{k}.txt"
        os.replace(out_log, kept)
        crashes.append(dict(attempt=k, signal=sig, exit_code=p.returncode, output=kept))
    raise KitError(f"KLayout crashed in each of {attempts} runs (signal(s) "
                   f"{', '.join(str(c['signal']) for c in crashes)}; outputs {crashes[-1]['output']} ...): undecided")
