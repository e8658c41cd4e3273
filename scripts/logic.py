#!/usr/bin/env python3
"""Sequencer logic bench in Icarus Verilog."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "sequencer_tb.sv"
RESET = ROOT / "tests" / "logic" / "sequencer_reset_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
GATES = ROOT / "build" / "synth" / "sequencer.v"

# Stop a hung simulation only, since both benches finish in well under a second
RUN_TIMEOUT_S = 300


class LogicError(Exception):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def cell_models():
    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk_root / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"missing cell model {path}")
    return models


def read_figure(text, name):
    """The one value of 'name = N' in a simulation's output."""
    values = []
    for line in text.splitlines():
        if not line.strip().startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise LogicError(f"unreadable line {line.strip()!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines of {name}, expected one")
    return values[0]


def simulate(name, sources, folder, defines=()):
    """Compile and run one testbench, and return its output."""
    for path in sources:
        if not pathlib.Path(path).is_file():
            raise LogicError(f"{name}: missing source {path}")
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(path) for path in sources]
    progress(f"{name}: compiling")
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")

    progress(f"{name}: running")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=RUN_TIMEOUT_S)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {ran.returncode}\n{ran.stderr.strip()}")
    if "$finish called" not in ran.stdout + ran.stderr:
        raise LogicError(f"{name}: the simulation stopped before its end")
    return ran.stdout


def counted(name, testbench, figure, design, folder, defines=()):
    """One figure of a testbench on one design, refused when it made no checks."""
    output = simulate(name, [testbench, *design], folder, defines)
    if read_figure(output, "checks") == 0:
        raise LogicError(f"{name}: no checks were made")
    value = read_figure(output, figure)
    progress(f"{name}: {figure} = {value}")
    return value


def bench(name, design, folder, defines=()):
    """Failed checks of the self-checking bench on one design."""
    return counted(name, BENCH, "failures", design, folder, defines)


def reset(name, design, folder, defines=()):
    """Unknown outputs after reset on one design."""
    return counted(name, RESET, "unknown_outputs", design, folder, defines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL)
    parser.add_argument("--gates", type=pathlib.Path, default=GATES)
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args(argv)

    try:
        args.out.mkdir(parents=True, exist_ok=True)

        # Refuse a netlist older than the RTL, because it would test the previous design
        if not args.gates.is_file():
            raise LogicError(f"missing gate-level netlist {args.gates} (make sequencer)")
        if args.rtl.is_file() and args.gates.stat().st_mtime < args.rtl.stat().st_mtime:
            raise LogicError(f"{args.gates} is older than {args.rtl} (make sequencer)")

        gates = [*cell_models(), args.gates]
        unit_delay = ("FUNCTIONAL", "UNIT_DELAY=#1")

        # Run both benches on the RTL and on the gates
        failures = bench("bench_rtl", [args.rtl], args.out)
        failures += bench("bench_gates", gates, args.out, unit_delay)
        unknown = reset("reset_rtl", [args.rtl], args.out)
        unknown += reset("reset_gates", gates, args.out, unit_delay)
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        progress(f"failed: {error}")
        return 1

    # Exit 0 once both figures are printed, failures or not, because sign-off judges
    # the figures and takes a non-zero exit for a run that gave none.
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
