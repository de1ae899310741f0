"""Run the behavioural lock deck and print its phase-error figures."""

import argparse
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

VECTORS = ["v(ref_probe)", "v(fb_probe)", "v(vctrl)", "v(vc1)"]


def run_deck(deck, osdi, run_dir, defines):
    """Run ngspice on the deck in run_dir and return its CPU seconds."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, run_dir / "ring.osdi")
    (run_dir / "detector.txt").unlink(missing_ok=True)
    command = ["ngspice", "-b"]
    for define in defines:
        command += ["-D", define]
    command.append(str(Path(deck).resolve()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (run_dir / "ngspice.log").open("w") as log:
        result = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {run_dir / 'ngspice.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def detector_errors(run_dir, vdd, tstop):
    """Reference edge times and the phase error of each cycle, from the run's detector waveforms."""
    waves = measure.read_wrdata(Path(run_dir) / "detector.txt", VECTORS)
    time, ref = waves["v(ref_probe)"]
    if time[-1] < tstop * (1 - 1e-6):
        raise ValueError(f"transient stopped at {time[-1]:.4e} s of {tstop:.4e} s")
    _, fb = waves["v(fb_probe)"]
    return measure.phase_errors(
        measure.crossings(time, ref, vdd / 2, "rise"), measure.crossings(time, fb, vdd / 2, "rise"))


def lock_figures(run_dir, vdd, tstop):
    """Phase error a reference cycle from the run's detector waveforms.

    Writes phase_error.txt beside them and returns the figures by name.
    """
    ref_edges, errors = detector_errors(run_dir, vdd, tstop)

    table = np.column_stack([np.arange(errors.size), ref_edges, errors * 1e12])
    np.savetxt(Path(run_dir) / "phase_error.txt", table, fmt=["%d", "%.6e", "%.4f"],
               header="cycle ref_edge_s phase_error_ps")
    return {
        "phase_error_first_ps": errors[0] * 1e12,
        "phase_error_last_ps": errors[-1] * 1e12,
        "lock_wander_ps": measure.lock_wander(errors) * 1e12,
        "static_phase_error_ps": measure.static_phase_error(errors) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--run", required=True, type=Path)
    parser.add_argument("--define", action="append", default=[], help="ngspice -D variable=value")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--tstop", type=float, default=2e-6)
    args = parser.parse_args(argv)

    cpu = run_deck(args.deck, args.osdi, args.run, args.define)
    figures = lock_figures(args.run, args.vdd, args.tstop)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
