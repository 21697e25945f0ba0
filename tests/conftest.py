import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_generators(folder):
    """The Python package with what the Verilog generator reads: the locked corners and lib/."""
    shutil.copytree(ROOT / "pulse_rails", folder / "pulse_rails", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "pulse_rails.limits.toml", folder / "signoff")
    shutil.copytree(ROOT / "lib", folder / "lib")
    return folder
