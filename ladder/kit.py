"""Where the kit and the tools are. Every step asks here, and fails clearly when one is missing."""
import os
import shutil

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
