"""Chain bench: energy per cycle and peak supply di/dt of the inverter chains at one corner."""

import argparse
import os
import sys
import time
from pathlib import Path

from pulse_rails import spice
from pulse_rails.noise import analysis, chain
from pulse_rails.noise.chain import ADIABATIC_SUPPLIES, CMOS_SUPPLIES, ChainError
from pulse_rails.spice import EXTRACTED, ROOT, SpiceError

BUILD = ROOT / "build" / "noise" / "bench"
MA_PER_NS = 1e6  # A/s


def setup(arguments, design):
    """Header, netlists and work folder, from signoff's environment or from --corner."""
    if arguments.corner:
        corner = spice.corner(arguments.corner)
        folder = (arguments.dir or BUILD / corner.name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.header(corner))
        netlists = [EXTRACTED / f"{name}.spice" for name in (design.cell, *design.kit_cells)]
        return header, netlists, folder
    if os.environ.get("SIGNOFF_DIR"):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise ChainError(f"signoff set no {' or '.join(missing)}")
        return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), [Path(os.environ["SIGNOFF_NETLIST"]).resolve()],
                Path(os.environ["SIGNOFF_DIR"]).resolve())
    raise ChainError("give --corner when running outside signoff")


def run_pair(design, header, netlists, folder, period_ps=chain.PERIOD_PS, max_step_ps=chain.MAX_STEP_PS):
    """The chains at the maximum step and again at half of it."""
    full = chain.simulate(design, folder / "full_step", header, netlists, period_ps, max_step_ps)
    half = chain.simulate(design, folder / "half_step", header, netlists, period_ps, max_step_ps / 2)
    return full, half


def step_changes(full, half):
    return analysis.step_changes_pct(full.didt, half.didt)


def figures(full, half):
    errors = full.integration_errors
    worst_supply, worst_change = analysis.worst(step_changes(full, half))
    lines = [
        ("adiabatic_energy_fj", full.adiabatic_energy * 1e15),
        ("cmos_energy_fj", full.cmos_energy * 1e15),
        ("energy_ratio", full.ratio),
        ("adiabatic_energy_meas_fj", full.energy(ADIABATIC_SUPPLIES, "measured") * 1e15),
        ("cmos_energy_meas_fj", full.energy(CMOS_SUPPLIES, "measured") * 1e15),
        ("adiabatic_integration_error_pct", errors["adiabatic"]),
        ("cmos_integration_error_pct", errors["cmos"]),
        ("integration_error_pct", analysis.worst(errors)[1]),
    ]
    lines += [(f"didt_{supply}_ma_per_ns", full.didt[supply] / MA_PER_NS) for supply in ADIABATIC_SUPPLIES]
    lines += [("cmos_didt_vdd_ma_per_ns", full.didt["vdd_cmos"] / MA_PER_NS),
              ("didt_bandwidth_ghz", analysis.bandwidth_ghz()),
              ("didt_half_step_change_pct", worst_change)]
    return lines, worst_supply


def log_lines(full, half, seconds):
    changes = step_changes(full, half)
    lines = [
        f"# {full.design.cell} against {full.design.reference}, VDD {full.vdd:g} V, period {full.period_ps / 1e3:g} ns, "
        f"{chain.LOAD_FF:g} fF on each output rail, window {full.window[0] * 1e9:g} to {full.window[1] * 1e9:g} ns, "
        f"maximum step {full.max_step_ps:g} and {half.max_step_ps:g} ps, {seconds:.1f} s",
        f"# di/dt on a {analysis.GRID_PS:g} ps grid after a {analysis.SMOOTHING_PS:g} ps moving average "
        f"(-3 dB at {analysis.bandwidth_ghz():.2f} GHz)",
        "# supply     scipy_fJ    meas_fJ   error_pct  didt_mA_per_ns  at_ns    half_step_mA_per_ns  change_pct",
    ]
    for supply in (*ADIABATIC_SUPPLIES, *CMOS_SUPPLIES):
        scipy_value, measured = full.integrated[supply], full.measured[supply]
        error = abs(scipy_value - measured) / abs(measured) * 100 if measured else float("nan")
        lines.append(f"{supply:10s} {scipy_value * 1e15:10.4f} {measured * 1e15:10.4f} {error:11.4f} "
                     f"{full.didt[supply] / MA_PER_NS:15.5f} {full.didt_times[supply] * 1e9:7.3f} "
                     f"{half.didt[supply] / MA_PER_NS:20.5f} {changes[supply]:11.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="locked corner, for a run outside signoff")
    parser.add_argument("--dir", type=Path, help="work folder outside signoff (default: build/noise/bench/CORNER)")
    arguments = parser.parse_args(argv)

    design = chain.DESIGNS["inverter"]
    try:
        header, netlists, folder = setup(arguments, design)
        started = time.monotonic()
        full, half = run_pair(design, header, netlists, folder)
        lines, worst_supply = figures(full, half)
        log = log_lines(full, half, time.monotonic() - started)
    except (ChainError, SpiceError, analysis.AnalysisError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    (folder / "chain.log").write_text("\n".join(log) + "\n")
    print(f"chain: largest di/dt change at half step on {worst_supply}; details in {folder / 'chain.log'}",
          file=sys.stderr)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
