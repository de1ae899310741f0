"""Logic bench (python3 -m model.logic): the control logic's self-checking bench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .sim import cpu_report

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/ctrl.sv", "rtl/ctrl_seq.sv", "rtl/ctrl_regs.sv", "rtl/fb_counter.sv", "rtl/ref_watchdog.sv", "rtl/reset_sync.sv",
       "rtl/tracker.sv"]


class BenchError(RuntimeError):
    pass


# Name, testbench sources, figure and the line it prints last
TESTBENCHES = [
    ("ctrl_tb", ["tests/logic/analog_model.sv", "tests/logic/ctrl_tb.sv"], "failures", "logic bench complete"),
    ("reset_tb", ["tests/logic/reset_tb.sv"], "reset_unknowns", "reset test complete"),
]


def figure(text, name, marker):
    """The count printed once as 'name = K' in a log that reached its end marker."""
    lines = text.splitlines()
    if marker not in (line.strip() for line in lines):
        raise BenchError(f"the simulation did not reach '{marker}'")
    values = [line.split("=", 1)[1].strip() for line in lines
              if re.fullmatch(rf"{re.escape(name)}\s*=.*", line.strip())]
    if not values:
        raise BenchError(f"no figure '{name}' in the log")
    if len(values) > 1:
        raise BenchError(f"figure '{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"figure '{name}' is not a count: '{values[0]}'")
    return int(values[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, sources, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + sources + RTL,
        folder / f"{name}.compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{name}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    with cpu_report():
        try:
            for name, sources, figure_name, marker in TESTBENCHES:
                text = simulate(name, sources, folder)
                for line in text.splitlines():
                    if line.startswith("FAIL"):
                        print(line, file=sys.stderr)
                print(f"{figure_name} = {figure(text, figure_name, marker)}")
        except (BenchError, OSError) as failure:
            print(f"logic bench: {failure}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
