# Command line of the power model

import argparse
import dataclasses
import math
import sys

from model.tank import Receiver, predict

# name, unit, help; every one required
PARAMETERS = [
    ("inductance", "H", "coil inductance L_R"),
    ("capacitance", "F", "tuning capacitance C_R, with the wire load on VC"),
    ("esr", "ohm", "coil series resistance"),
    ("emf", "V", "peak induced EMF"),
    ("frequency", "Hz", "link frequency"),
    ("vbat", "V", "battery voltage"),
    ("r-mg", "ohm", "MG on-resistance"),
    ("r-mo", "ohm", "MO on-resistance"),
    ("c-lx", "F", "capacitance on LX"),
    ("switched-charge", "C", "charge drawn from VBAT per drain beyond MO's current (gates, drivers)"),
    ("dead-on", "s", "MG open to MO closed"),
    ("dead-off", "s", "MO open to MG closed"),
    ("diode-drop", "V", "body-diode drop at the coil current"),
    ("trip-delay", "s", "falling zero crossing of VC to MG opening, offset excluded"),
    ("offset", "V", "comparator trip point, positive when it trips above zero"),
    ("noise", "V", "input-referred rms noise of the comparator, an estimate from .noise"),
    ("on-time", "s", "longest drain from MG opening, set by the code"),
    ("stop-delay", "s", "zero coil current to MO opening"),
    ("controller-current", "A", "controller supply current"),
    ("idle-current", "A", "half-bridge current from VBAT with MG closed"),
    ("input-conductance", "S", "comparator input clamp on VC, its conductance below the knee"),
    ("input-knee", "V", "VC at which the input clamp starts to conduct"),
]
# may be negative
SIGNED = {"offset", "input-knee"}


class ParameterError(ValueError):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model", description="Net battery power of STRAYCOILCHARGER")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("predict", help="net battery power and its breakdown from given parameters")
    for name, unit, text in PARAMETERS:
        command.add_argument(f"--{name}", type=number, required=True, metavar=unit, help=text)
    command.add_argument("--cycles", type=whole, required=True, metavar="N",
                         help="NCYC, a drain every NCYC+1 falling crossings of VC")
    commands.add_parser("bench", help="the sign-off bench at the corner that signoff sets")
    return top


def receiver_from(arguments):
    values = {}
    for name, _, _ in PARAMETERS:
        key = name.replace("-", "_")
        value = getattr(arguments, key)
        if value < 0 and name not in SIGNED:
            raise ParameterError(f"--{name} must not be negative, got {value}")
        values[key] = value
    values["cycles"] = arguments.cycles
    return Receiver(**values)


def print_result(result):
    rows = [
        ("net battery power", result.net_power, "uW"),
        ("conduction into VBAT", result.conduction_power, "uW"),
        ("gate and driver charge", -result.drive_power, "uW"),
        ("controller", -result.controller_power, "uW"),
        ("half-bridge idle", -result.idle_power, "uW"),
        ("received from the link", result.received_power, "uW"),
        ("ESR loss", -result.esr_loss, "uW"),
        ("MG conduction", -result.mg_loss, "uW"),
        ("MO conduction", -result.mo_loss, "uW"),
        ("body diodes", -result.diode_loss, "uW"),
        ("LX discharged by MG", -result.lx_discharge_loss, "uW"),
        ("comparator input clamp", -result.input_loss, "uW"),
    ]
    for label, value, unit in rows:
        print(f"{label:28s} {value * 1e6:10.2f} {unit}")
    print(f"{'drain period':28s} {result.drain_period * 1e9:10.2f} ns")
    print(f"{'drain time':28s} {result.drain_time * 1e9:10.2f} ns")
    print(f"{'VC slope at the trip':28s} {result.trip_slope * 1e-6:10.2f} V/us")
    print(f"{'jitter (noise estimate)':28s} {result.jitter * 1e12:10.2f} ps")
    print(f"{'drains ended by the code':28s} {result.drains_ended_by_code:10d} of {result.drains}")


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "bench":
        from model import bench
        return bench.run()
    try:
        result = predict(receiver_from(arguments))
    except ValueError as error:
        print(f"python3 -m model: error: {error}", file=sys.stderr)
        return 2
    print_result(result)
    return 0
