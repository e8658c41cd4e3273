# Model bench: block runs at one corner, the model, and the whole receiver

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from model import measure
from model.tank import Receiver, predict

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHARGE_DECK = ROOT / "benches" / "charge.sp"
TANK = ROOT / "benches" / "tank.inc"
TOP = ROOT / "cells" / "straycoilcharger.spice"

# ngspice runs, one thread each, at most this long
TIMEOUT = 1500
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}

# the drain deck primes the coil with the drain current of the charge bench at tt
PRIME_CURRENT = 13e-3

# trip delay that the first pass of the model assumes, before the controller run
FIRST_TRIP_DELAY = 8e-9


class BenchError(RuntimeError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def progress(message):
    print(f"model bench: {message}", file=sys.stderr, flush=True)


@dataclasses.dataclass
class Corner:
    directory: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    name: str
    vdd: float

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " not set")
        corner = cls(pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                     pathlib.Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                     float(os.environ["SIGNOFF_VDD"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: missing")
        corner.directory.mkdir(parents=True, exist_ok=True)
        (corner.directory / ".spiceinit").write_text(SPICEINIT)
        return corner


# circuit values taken from the project's own files
def tank_values():
    text = TANK.read_text().lower()
    inductance = re.search(r"^lcoil\s+\S+\s+\S+\s+(\S+)", text, re.M)
    capacitance = re.search(r"^ctune\s+\S+\s+\S+\s+(\S+)", text, re.M)
    esr = re.search(r"^\.param\s+esr\s*=\s*(\S+)", text, re.M)
    emf = re.search(r"^vemf\s+\S+\s+\S+\s+sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", text, re.M)
    if not (inductance and capacitance and esr and emf):
        raise BenchError(f"{TANK}: coil, capacitor, ESR or EMF not found")
    esr_value = spice_number(os.environ.get("SIGNOFF_ESR") or esr.group(1))
    return dict(inductance=spice_number(inductance.group(1)), capacitance=spice_number(capacitance.group(1)),
                esr=esr_value, emf=spice_number(emf.group(2)), frequency=spice_number(emf.group(3)))


def wire_loads():
    loads = {}
    for match in re.finditer(r"^(CW\w+)\s+(\S+)\s+VSS\s+(\S+)", TOP.read_text(), re.M):
        loads[match.group(2).lower()] = spice_number(match.group(3))
    for net in ("lx", "vc", "cmp", "arm", "on", "stop", "ready", "ibcmp", "ibos"):
        if net not in loads:
            raise BenchError(f"{TOP}: no wire load on {net}")
    return loads


def switch_devices(netlist):
    """The instance lines of MO and MG in the half-bridge as signoff netlists it."""
    text = netlist.read_text()
    body = re.search(r"^\.subckt halfbridge .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist}: no halfbridge subcircuit")
    devices = {}
    for name in ("XMO", "XMG"):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*?)(?:\$.*)?$", body.group(0), re.M)
        if not line:
            raise BenchError(f"{netlist}: no {name} in the halfbridge")
        devices[name] = (line.group(1), line.group(2).strip())
    return devices


def ncyc_value():
    match = re.search(r"^\.param\s+ncyc\s*=\s*(\d+)", (ROOT / "benches" / "pins.inc").read_text(), re.M)
    if not match:
        raise BenchError("benches/pins.inc: no ncyc")
    return int(match.group(1))


# decks
def deck(corner, title, body, top=False):
    lines = [title, "", f".include {corner.header}", f".include {corner.netlist}"]
    if top:
        lines.append(f".include {TOP}")
    return "\n".join(lines) + "\n\n" + body.strip() + "\n\n.end\n"


def run_deck(corner, name, text, background=False):
    path = corner.directory / f"{name}.sp"
    path.write_text(text)
    log = corner.directory / f"{name}.log"
    command = ["ngspice", "-b", path.name]
    progress(f"running {name}.sp")
    handle = open(log, "w")
    process = subprocess.Popen(command, cwd=corner.directory, stdout=handle, stderr=subprocess.STDOUT)
    if background:
        return process, handle, log
    return finish(name, (process, handle, log))


def finish(name, running):
    process, handle, log = running
    try:
        process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{name}: ngspice timed out after {TIMEOUT} s") from None
    finally:
        handle.close()
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {process.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered and "no error" not in lowered:
            raise BenchError(f"{name}: {line.strip()} (see {log})")
        if "failed" in lowered and ("meas" in lowered or "measure" in lowered):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return text


def on_driver(loads):
    """ON from an output stage like the one-shot's, behind a real edge."""
    return f"""
xin1n onbar trigger 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1p onbar trigger vbat vbat sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2n on onbar 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2p on onbar vbat vbat sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstopload 0 stop 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vready ready 0 pwl(0 0 0.1n {{vdd}})
xhb vbat 0 lx on stop ready halfbridge
cwlx lx 0 {loads['lx']}
cwon on 0 {loads['on']}
cwstop stop 0 {loads['stop']}
"""


def diode_deck(corner, devices, current=10e-3):
    mo_model, mo_geometry = devices["XMO"]
    mg_model, mg_geometry = devices["XMG"]
    body = f"""
* MO's and MG's drain junctions forward biased, each switch off
vsupply vbat 0 {{vdd}}
xmo dmo vbat vbat vbat {mo_model} {mo_geometry}
imo 0 dmo {current}
xmg dmg 0 0 0 {mg_model} {mg_geometry}
img dmg 0 {current}

.control
op
let high = v(dmo) - v(vbat)
let low = -v(dmg)
echo "diode_high_v = $&high"
echo "diode_low_v = $&low"
.endc
"""
    found = measure.figures(run_deck(corner, "diode", deck(corner, "Model bench: switch body diodes", body)))
    for name in ("diode_high_v", "diode_low_v"):
        if name not in found:
            raise BenchError(f"diode: no {name}")
    return found


def tank_body(tank):
    return f"""
lcoil lx coil {tank['inductance']}
resr coil vc {tank['esr']}
ctune vc vmid {tank['capacitance']}
vmid vmid 0 {{vdd/2}}
"""


def ring_deck(corner, tank, loads):
    body = f"""
* battery straight at the pin, so its current is the half-bridge's own
vbattery vbat 0 {{vdd}}

* tank ringing free through MG from a primed coil current
{tank_body(tank)}
cwvc vc 0 {loads['vc']}
iprime 0 vc pwl(0 {PRIME_CURRENT} 20p 0)

* ON held low
vtrigger trigger 0 0
{on_driver(loads)}

.save v(lx) i(lcoil) i(vbattery)
.tran 50p 1u
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(lx) i(lcoil) i(vbattery)
.endc
"""
    run_deck(corner, "ring", deck(corner, "Model bench: ring with MG closed", body))
    wave = measure.read_wrdata(corner.directory / "ring.txt", ["time", "v(lx)", "i(lcoil)", "i(vbattery)"])
    time = wave["time"]
    current = wave["i(lcoil)"]
    lx = wave["v(lx)"]

    # MG's resistance where the current is large
    strong = (time > 20e-9) & (np.abs(current) > 0.3 * np.abs(current).max())
    r_mg = float(np.median(-lx[strong] / current[strong]))
    frequency, decay, quality = measure.ring(time, current, 20e-9)
    ring_resistance = 2 * decay * tank["inductance"]
    idle = -measure.average(time, wave["i(vbattery)"], 0.5e-6, time[-1])
    return dict(r_mg=r_mg, ring_frequency=frequency, ring_q=quality,
                ring_resistance=ring_resistance, idle_current=idle)


def drain_deck(corner, tank, loads):
    body = f"""
* battery straight at the pin, so its charge per drain is read directly
vbattery vbat 0 {{vdd}}

* the tank starts at a falling crossing of VC with the coil at its drain current
{tank_body(tank)}
cwvc vc 0 {loads['vc']}
iprime 0 vc pwl(0 {PRIME_CURRENT} 20p 0)

* one drain
vtrigger trigger 0 pulse(0 {{vdd}} 1n 0.2n 0.2n 40n 1)
{on_driver(loads)}

.save v(lx) v(vbat) v(on) v(xhb.ng) v(xhb.pg) i(lcoil) i(vbattery) @m.xhb.xmo.msky130_fd_pr__pfet_01v8[id]
.tran 5p 30n
.control
run
set wr_singlescale
set wr_vecnames
let mo = @m.xhb.xmo.msky130_fd_pr__pfet_01v8[id]
wrdata drain.txt v(lx) v(on) v(xhb.ng) v(xhb.pg) i(lcoil) i(vbattery) mo
.endc
"""
    run_deck(corner, "drain", deck(corner, "Model bench: one drain", body))
    columns = ["time", "v(lx)", "v(on)", "v(xhb.ng)", "v(xhb.pg)", "i(lcoil)", "i(vbattery)", "mo"]
    wave = measure.read_wrdata(corner.directory / "drain.txt", columns)
    return drain_figures(wave, corner.vdd)


def drain_figures(wave, vbat):
    time = wave["time"]
    half = vbat / 2
    current = wave["i(lcoil)"]
    lx = wave["v(lx)"]

    # gate edges at half the supply
    on_rise = measure.first_after(measure.crossings(time, wave["v(on)"], half, "rising"), 0)
    mg_off = measure.first_after(measure.crossings(time, wave["v(xhb.ng)"], half, "falling"), on_rise)
    mo_on = measure.first_after(measure.crossings(time, wave["v(xhb.pg)"], half, "falling"), mg_off)
    mo_off = measure.first_after(measure.crossings(time, wave["v(xhb.pg)"], half, "rising"), mo_on)
    mg_on = measure.first_after(measure.crossings(time, wave["v(xhb.ng)"], half, "rising"), mo_off)

    # LX capacitance from its lift by the coil before MO turns on
    low = measure.first_after(measure.crossings(time, lx, 0.2, "rising"), mg_off - 1e-9)
    high = measure.first_after(measure.crossings(time, lx, 0.6, "rising"), low)
    c_lx = -measure.integral(time, current, low, high) / 0.4

    # MO's resistance through the drain
    conducting = (time > mo_on + 0.3e-9) & (time < mo_off - 0.3e-9) & (np.abs(current) > 2e-3)
    if conducting.sum() < 5:
        raise BenchError("drain: too few samples with MO conducting")
    r_mo = float(np.median((lx[conducting] - vbat) / -current[conducting]))

    # zero current to MO off
    zero = measure.first_after(measure.crossings(time, current, 0.0, "rising"), mo_on)
    if zero > mo_off:
        raise BenchError("drain: MO opened before the coil current reached zero")

    # charge from the battery beyond what MO carries
    start, end = on_rise - 0.5e-9, mg_on + 2e-9
    supplied = -measure.integral(time, wave["i(vbattery)"], start, end)
    # ngspice reads MO's current in the direction that the device conducts, which
    # turns over with LX against VBAT, so the direction comes from the voltages
    toward_lx = np.sign(vbat - lx) * np.abs(wave["mo"])
    through_mo = measure.integral(time, toward_lx, start, end)
    return dict(on_to_mg_off=mg_off - on_rise, dead_on=mo_on - mg_off, dead_off=mg_on - mo_off,
                c_lx=c_lx, r_mo=r_mo, stop_delay=mo_off - zero,
                stop_current=float(np.interp(mo_off, time, current)),
                switched_charge=supplied - through_mo, lx_max=float(lx.max()))


def offset_deck(corner, loads):
    body = f"""
vsupply vctl 0 {{vdd}}

* reset well above zero, then a slow fall through zero from a 1 kohm source
vramp ramp 0 pwl(0 300m 0.5u 300m 1u 40m 3.667u -40m)
rsource ramp vc 1k

* one-shot armed at code 15 with its STOP held low, so the trip fires its longest pulse
rarm vctl arm 10k
rton0 vctl ton0 10k
rton1 vctl ton1 10k
rton2 vctl ton2 10k
rton3 vctl ton3 10k
xref vctl 0 ibcmp ibos ready reference
vmeter ibcmp ibcmpm 0
xcmp vctl 0 vc ibcmpm cmp comparator
xos vctl 0 cmp arm ready ton0 ton1 ton2 ton3 ibos 0 on oneshot
cwire cmp 0 {loads['cmp']}

* half-bridge as ON's load, LX held quiet
xhb vctl 0 lx on stophb ready halfbridge
rlx lx 0 1k
cwlx lx 0 {loads['lx']}
cwon on 0 {loads['on']}
cwstop stophb 0 {loads['stop']}

.save v(vc) v(cmp) v(on) i(vmeter)
.tran 1n 3.667u
.control
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vc) v(cmp) v(on) i(vmeter)
.endc
"""
    run_deck(corner, "offset", deck(corner, "Model bench: comparator trip point and on-time", body))
    wave = measure.read_wrdata(corner.directory / "offset.txt", ["time", "v(vc)", "v(cmp)", "v(on)", "i(vmeter)"])
    return offset_figures(wave, corner.vdd)


def offset_figures(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    trip = measure.first_after(measure.crossings(time, wave["v(cmp)"], half, "rising"), 1e-6)
    # ON follows CMP within one coarse step of this run, so both edges can interpolate
    # into the same step and ON read a few picoseconds early
    rise = measure.first_after(measure.crossings(time, wave["v(on)"], half, "rising"), trip - 5e-9)
    fall = measure.first_after(measure.crossings(time, wave["v(on)"], half, "falling"), rise)
    return dict(offset=float(np.interp(trip, time, wave["v(vc)"])), on_time=fall - rise,
                bias=abs(measure.average(time, wave["i(vmeter)"], 0.5e-6, 1e-6)))


def noise_deck(corner, offset, bias):
    """Input-referred noise of the comparator at its steepest point near the trip.

    Sparse 1.3 replaces KLU, which breaks .noise. The comparator holds no
    nfet_g5v0d10v5, whose fully-on thermal noise the kit gives negative.
    """
    low, high = offset - 0.03, offset + 0.03
    body = f"""
.options sparse
vsupply vctl 0 {{vdd}}
ibias ibias 0 {bias}
vvc source 0 dc {offset} ac 1
rsource source vc 50
xcmp vctl 0 vc ibias cmp comparator
ccmp cmp 0 25f

.control
dc vvc {low} {high} 0.2m
let gain = abs(deriv(v(xcmp.x)))
let steepest = vecmax(gain)
let index = 0
let found = 0
while index < length(gain)
  if gain[index] ge steepest
    let found = index
  end
  let index = index + 1
end
let point = v(source)[found]
echo "dc_gain = $&steepest"
echo "noise_point_v = $&point"
alter vvc dc = $&point
noise v(xcmp.x) vvc dec 20 1k 10g
setplot noise2
let total = onoise_total
echo "output_noise_v = $&total"
setplot noise1
let low_gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
echo "noise_gain = $&low_gain"
.endc
"""
    found = measure.figures(run_deck(corner, "noise", deck(corner, "Model bench: comparator noise", body)))
    for name in ("output_noise_v", "noise_gain", "dc_gain"):
        if name not in found or not math.isfinite(found[name]) or found[name] <= 0:
            raise BenchError(f"noise: {name} missing or not positive")
    return dict(noise=found["output_noise_v"] / found["noise_gain"], noise_point=found.get("noise_point_v", 0.0))


def controller_deck(corner, tank, loads, amplitude, cycles):
    frequency = tank["frequency"]
    ncyc_bits = [(cycles >> bit) & 1 for bit in range(4)]
    pins = "\n".join(f"rncyc{bit} {'vctl' if value else '0'} ncyc{bit} 10k"
                     for bit, value in enumerate(ncyc_bits))
    body = f"""
* controller and half-bridge supplies apart, VCTL metered by its source
vctl vctl 0 {{vdd}}
vbattery vbat 0 {{vdd}}

* VC driven at the ring's slope at the trip, through 50 ohm
vsource source 0 sin(0 {amplitude} {frequency})
rsource source vc 50
cwvc vc 0 {loads['vc']}

* code 15, the longest, with the one-shot's STOP from the half-bridge as in the top level
rton0 vctl ton0 10k
rton1 vctl ton1 10k
rton2 vctl ton2 10k
rton3 vctl ton3 10k
{pins}

xref vctl 0 ibcmp ibos ready reference
xcmp vctl 0 vc ibcmp cmp comparator
xos vctl 0 cmp arm ready ton0 ton1 ton2 ton3 ibos stophb on oneshot
xseq cmp ready ncyc0 ncyc1 ncyc2 ncyc3 arm vctl 0 sequencer

* half-bridge as ON's load, LX held quiet
* With LX held low the half-bridge gives up each drain, so the one-shot's pulse ends
* early as it does when charging. A pulse held for the whole code drew about 1.2 uA
* more at tt than the charge bench's controller.
xhb vbat 0 lx on stophb ready halfbridge
rlx lx 0 1k
cwlx lx 0 {loads['lx']}
cwon on 0 {loads['on']}
cwstop stophb 0 {loads['stop']}
cwcmp cmp 0 {loads['cmp']}
cwarm arm 0 {loads['arm']}
cwready ready 0 {loads['ready']}
cwibc ibcmp 0 {loads['ibcmp']}
cwibo ibos 0 {loads['ibos']}

.save v(source) v(vc) v(cmp) v(on) v(ready) i(vctl)
.tran 0.2n 3u
.control
run
set wr_singlescale
set wr_vecnames
wrdata controller.txt v(source) v(vc) v(cmp) v(on) v(ready) i(vctl)
.endc
"""
    run_deck(corner, "controller", deck(corner, "Model bench: controller on a driven ring", body))
    wave = measure.read_wrdata(corner.directory / "controller.txt",
                               ["time", "v(source)", "v(vc)", "v(cmp)", "v(on)", "v(ready)", "i(vctl)"])
    figures = controller_figures(wave, corner.vdd, cycles)
    figures.update(input_figures(wave, loads["vc"], figures["ready"]))
    return figures


def input_figures(wave, wire, start, resistance=50.0, below=-0.2):
    """The comparator's input clamp as a conductance from a knee voltage.

    The current into the VC pin is the source current less the wire load's. Where VC
    is well below zero the clamp holds the sense node, and a straight line through the
    pin current against VC gives the clamp's conductance and the voltage where it
    would carry nothing.
    """
    time = wave["time"]
    vc = wave["v(vc)"]
    pin = (wave["v(source)"] - vc) / resistance - wire * np.gradient(vc, time)
    settled = time > start + 0.5e-6
    clamped = settled & (vc < below)
    if clamped.sum() < 20:
        raise BenchError("controller: VC never falls far enough to read the input clamp")
    slope, intercept = np.polyfit(vc[clamped], pin[clamped], 1)
    if slope <= 0:
        raise BenchError("controller: the VC pin draws no clamp current")
    span = (time[settled][0], time[settled][-1])
    power = measure.average(time, vc * pin, *span)
    return dict(input_conductance=float(slope), input_knee=float(-intercept / slope), input_power=power)


def controller_figures(wave, vdd, cycles, periods=2):
    time = wave["time"]
    half = vdd / 2
    if wave["v(ready)"][0] > half:
        ready = 0.0
    else:
        ready = measure.first_after(measure.crossings(time, wave["v(ready)"], half, "rising"), 0)
    rises = [t for t in measure.crossings(time, wave["v(on)"], half, "rising") if t > ready]
    if len(rises) < periods + 2:
        raise BenchError(f"controller: {len(rises)} drains after READY, {periods + 2} needed")
    vc_falls = measure.crossings(time, wave["v(vc)"], 0.0, "falling")
    cmp_rises = measure.crossings(time, wave["v(cmp)"], half, "rising")

    # delays of the drains after the first, which may start mid-count
    trip_delays, on_delays = [], []
    for rise in rises[1:]:
        crossing = max(t for t in vc_falls if t < rise)
        trip_delays.append(measure.first_after(cmp_rises, crossing) - crossing)
        on_delays.append(rise - crossing)

    # drain spacing and the controller current over whole drain periods
    start, end = rises[-1 - periods], rises[-1]
    spacing = (end - start) / periods
    current = -measure.average(time, wave["i(vctl)"], start, end)
    return dict(comparator_delay=float(np.mean(trip_delays)), crossing_to_on=float(np.mean(on_delays)),
                controller_current=current, drain_spacing=spacing,
                ready=ready)


def charge_text(corner):
    """The charge bench, with the includes pointed at this corner's netlist."""
    text = CHARGE_DECK.read_text()
    cell_include = ".include ../cells/straycoilcharger.spice"
    if cell_include not in text:
        raise BenchError(f"{CHARGE_DECK}: '{cell_include}' not found")
    text = text.replace(cell_include, f".include {corner.header}\n.include {corner.netlist}\n.include {TOP}")
    for name in ("tank.inc", "pins.inc"):
        if f".include {name}" not in text:
            raise BenchError(f"{CHARGE_DECK}: '.include {name}' not found")
        text = text.replace(f".include {name}", f".include {CHARGE_DECK.parent / name}")
    esr = os.environ.get("SIGNOFF_ESR")
    if esr:
        text = text.replace("\n.end\n", f"\n.param esr = {esr}\n.end\n")
    return text


# model from the block runs
def receiver(tank, blocks, cycles, vbat, trip_delay):
    return Receiver(
        inductance=tank["inductance"], capacitance=tank["capacitance"] + blocks["vc_wire"],
        esr=tank["esr"], emf=tank["emf"], frequency=tank["frequency"], vbat=vbat,
        r_mg=blocks["r_mg"], r_mo=blocks["r_mo"], c_lx=blocks["c_lx"],
        switched_charge=blocks["switched_charge"], dead_on=blocks["dead_on"],
        dead_off=blocks["dead_off"], diode_drop=blocks["diode_high_v"], trip_delay=trip_delay,
        offset=blocks["offset"], noise=blocks["noise"], on_time=blocks["on_time"],
        stop_delay=blocks["stop_delay"], controller_current=blocks.get("controller_current", 0.0),
        idle_current=blocks["idle_current"], cycles=cycles,
        input_conductance=blocks.get("input_conductance", 0.0), input_knee=blocks.get("input_knee", 0.0))


def main():
    corner = Corner.from_environment()
    tank = tank_values()
    loads = wire_loads()
    cycles = ncyc_value()
    devices = switch_devices(corner.netlist)

    # the whole receiver in the background
    charge = run_deck(corner, "charge", charge_text(corner), background=True)
    try:
        blocks, model, result = blocks_and_model(corner, tank, loads, cycles, devices)
        transistor = measure.figures(finish("charge", charge))
    except BaseException:
        if charge[0].poll() is None:
            charge[0].kill()
            charge[0].wait()
        charge[1].close()
        raise
    if "net_power_uw" not in transistor:
        raise BenchError("charge: no net_power_uw")
    return corner, model, blocks, result, transistor["net_power_uw"]


def blocks_and_model(corner, tank, loads, cycles, devices):
    blocks = dict(vc_wire=loads["vc"])
    blocks.update(diode_deck(corner, devices))
    blocks.update(ring_deck(corner, tank, loads))
    blocks.update(drain_deck(corner, tank, loads))
    blocks.update(offset_deck(corner, loads))
    blocks.update(noise_deck(corner, blocks["offset"], blocks["bias"]))

    # first pass for the slope of VC at the trip
    first = predict(receiver(tank, blocks, cycles, corner.vdd, FIRST_TRIP_DELAY), points=1)
    amplitude = first.trip_slope / (2 * math.pi * tank["frequency"])
    blocks["test_amplitude"] = amplitude
    blocks.update(controller_deck(corner, tank, loads, amplitude, cycles))

    # trip delay to MG opening, with the offset's share at the test slope taken out
    test_slope = 2 * math.pi * tank["frequency"] * amplitude
    trip_delay = blocks["crossing_to_on"] + blocks["on_to_mg_off"] + blocks["offset"] / test_slope
    blocks["trip_delay"] = trip_delay
    model = receiver(tank, blocks, cycles, corner.vdd, trip_delay)
    progress("stepping the model")
    return blocks, model, predict(model)


def report(corner, model, blocks, result, transistor):
    model_power = result.net_power * 1e6
    error = 100 * (model_power - transistor) / transistor
    lines = [
        ("model_power_uw", model_power),
        ("transistor_power_uw", transistor),
        ("power_error_pct", abs(error)),
        ("power_error_signed_pct", error),
        ("model_conduction_uw", result.conduction_power * 1e6),
        ("model_drive_uw", result.drive_power * 1e6),
        ("model_controller_uw", result.controller_power * 1e6),
        ("model_idle_uw", result.idle_power * 1e6),
        ("model_received_uw", result.received_power * 1e6),
        ("model_esr_loss_uw", result.esr_loss * 1e6),
        ("model_mg_loss_uw", result.mg_loss * 1e6),
        ("model_mo_loss_uw", result.mo_loss * 1e6),
        ("model_diode_loss_uw", result.diode_loss * 1e6),
        ("model_lx_discharge_uw", result.lx_discharge_loss * 1e6),
        ("model_input_loss_uw", result.input_loss * 1e6),
        ("model_drain_ns", result.drain_time * 1e9),
        ("model_drain_period_ns", result.drain_period * 1e9),
        ("model_trip_slope_v_per_us", result.trip_slope * 1e-6),
        ("r_mg_ohm", model.r_mg),
        ("ring_resistance_ohm", blocks["ring_resistance"]),
        ("ring_q", blocks["ring_q"]),
        ("r_mo_ohm", model.r_mo),
        ("c_lx_pf", model.c_lx * 1e12),
        ("switched_charge_pc", model.switched_charge * 1e12),
        ("dead_time_on_ns", model.dead_on * 1e9),
        ("dead_time_off_ns", model.dead_off * 1e9),
        ("diode_drop_v", model.diode_drop),
        ("stop_delay_ns", model.stop_delay * 1e9),
        ("stop_current_ma", blocks["stop_current"] * 1e3),
        ("idle_current_ua", model.idle_current * 1e6),
        ("comparator_delay_ns", blocks["comparator_delay"] * 1e9),
        ("trip_delay_ns", model.trip_delay * 1e9),
        ("trip_point_mv", model.offset * 1e3),
        ("on_time_ns", model.on_time * 1e9),
        ("controller_ua", model.controller_current * 1e6),
        ("input_conductance_ms", model.input_conductance * 1e3),
        ("input_knee_mv", model.input_knee * 1e3),
        ("input_power_test_uw", blocks["input_power"] * 1e6),
        ("noise_estimate_uv", model.noise * 1e6),
        ("jitter_estimate_ps", result.jitter * 1e12),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return lines


def run():
    try:
        report(*main())
    except (BenchError, measure.WaveformError, ValueError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0
