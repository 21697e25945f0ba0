"""Corners, kit paths and ngspice runs shared by the benches, studies and the characteriser."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pulse_rails.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

KIT = "ihp-sg13g2"
# transistor corners of the library, each crossed with every locked supply and temperature
PROCESSES = {"tt": "typ", "ss": "slow", "ff": "fast"}
MODELS = Path("libs.tech") / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = Path("libs.tech") / "ngspice" / ".spiceinit"

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|aborted|timestep too small|undefined parameter|no such|"
    r"unable to open|could not find|unknown subckt",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def locked_corners(limits=LIMITS):
    """The corners of the sign-off specification, typical first."""
    try:
        with Path(limits).open("rb") as handle:
            entries = tomllib.load(handle)["corner"]
        return tuple(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                     for entry in entries)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"cannot read the corners of {limits}: {error}") from None


def corner_name(process, vdd, temp):
    return f"{PROCESSES[process]}_{vdd:.2f}V_{temp:g}C".replace(".", "p")


def crossings(limits=LIMITS):
    """Typical, slow and fast transistors at every supply and temperature of the locked corners.

    The locked corners are among them under their own names.
    """
    locked = locked_corners(limits)
    for entry in locked:
        if entry.process not in PROCESSES or corner_name(entry.process, entry.vdd, entry.temp) != entry.name:
            raise SpiceError(f"locked corner {entry.name} does not follow the names of the crossings")
    supplies = sorted({entry.vdd for entry in locked})
    temperatures = sorted({entry.temp for entry in locked})
    return tuple(Corner(corner_name(process, vdd, temp), process, vdd, temp)
                 for process in PROCESSES for vdd in supplies for temp in temperatures)


def corner(name, limits=LIMITS):
    """A locked corner, or another crossing of the library's corners."""
    known = {entry.name: entry for entry in crossings(limits)}
    if name not in known:
        raise SpiceError(f"corner {name} is not in {Path(limits).name} or among its crossings "
                         f"({', '.join(known)})")
    return known[name]


def kit_root(kit=KIT, pdk_root=None):
    path = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk") / kit
    for part in (MODELS, SPICEINIT):
        if not (path / part).is_file():
            raise SpiceError(f"kit {kit}: {path / part} is missing")
    return path


def header(corner, kit=KIT):
    """Model section, temperature and supply of a corner, as signoff's header gives them."""
    return "\n".join([
        f"* corner {corner.name}",
        f".lib {kit_root(kit) / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def header_vdd(path):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SpiceError(f"{path} sets no .param vdd")
    return float(match[1])


def subckt_ports(text, name):
    """Port order of a subcircuit in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined)
    if not match:
        raise SpiceError(f"the netlist defines no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word and word.lower() != "params:"]


def check_output(text, returncode):
    for line in (text or "").splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice reported an error: {line.strip()}")
    if returncode != 0:
        raise SpiceError(f"ngspice exited with status {returncode}")


def run(folder, deck, kit=KIT, simulator="ngspice"):
    """Runs ngspice in batch on folder/deck with the kit's .spiceinit and one thread.

    Returns everything that ngspice printed, which is also kept in folder/ngspice.log.
    """
    executable = shutil.which(simulator)
    if executable is None:
        raise SpiceError(f"{simulator} is not found")
    root = kit_root(kit)
    folder = Path(folder)

    # The kit's .spiceinit loads the PSP model. One thread a run, so that the pool sets the load.
    (folder / ".spiceinit").write_text((root / SPICEINIT).read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + "\n" + result.stderr
    (folder / "ngspice.log").write_text(output)
    try:
        check_output(output, result.returncode)
    except SpiceError as error:
        raise SpiceError(f"{error} (see {folder / 'ngspice.log'})") from None
    return output
