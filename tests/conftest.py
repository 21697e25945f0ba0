import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_generators(folder):
    """The Python package with what the Verilog generator reads: the locked corners and lib/."""
    shutil.copytree(ROOT / "pulse_rails", folder / "pulse_rails", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "pulse_rails.limits.toml", folder / "signoff")
    shutil.copytree(ROOT / "lib", folder / "lib")
    return folder


def planted_model(tmp_path, patch="verilog_combinational.patch"):
    """The Verilog models written by a copy of the generators with a deliberate-bug patch applied."""
    copy = copy_generators(tmp_path / "copy")
    patched = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests" / "faults" / patch)],
        cwd=copy, capture_output=True, text=True, timeout=60,
    )
    assert patched.returncode == 0, f"fault patch did not apply:\n{patched.stdout}{patched.stderr}"
    faulty = tmp_path / "faulty.v"
    written = subprocess.run(
        [sys.executable, "-m", "pulse_rails.views.verilog", "--out", str(faulty)],
        cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True, timeout=60,
    )
    assert written.returncode == 0, written.stderr
    return faulty
