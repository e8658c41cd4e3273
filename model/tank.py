# Switched resonant receiver, stepped interval by interval

import dataclasses
import math

import numpy as np

# state vector
CURRENT, VC, LX, SINE, COSINE, CHARGE, ONE = range(7)
SIZE = 7

# switch states of the half-bridge
RING = "ring"
DEAD_ON = "dead_on"
DRAIN = "drain"
DEAD_OFF = "dead_off"

# diode series resistance, small against every switch
DIODE_RESISTANCE = 0.5


@dataclasses.dataclass
class Receiver:
    inductance: float
    capacitance: float
    esr: float
    emf: float
    frequency: float
    vbat: float
    r_mg: float
    r_mo: float
    c_lx: float
    switched_charge: float
    dead_on: float
    dead_off: float
    diode_drop: float
    trip_delay: float
    offset: float
    noise: float
    on_time: float
    stop_delay: float
    controller_current: float
    idle_current: float
    cycles: int
    input_conductance: float = 0.0
    input_knee: float = 0.0

    def check(self):
        positive = ["inductance", "capacitance", "esr", "emf", "frequency", "vbat",
                    "r_mg", "r_mo", "c_lx", "diode_drop", "on_time"]
        not_negative = ["switched_charge", "dead_on", "dead_off", "trip_delay", "noise",
                        "stop_delay", "controller_current", "idle_current", "input_conductance"]
        for name in positive:
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
        for name in not_negative:
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} must not be negative, got {value}")
        for name in ("offset", "input_knee"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite, got {getattr(self, name)}")
        if int(self.cycles) != self.cycles or self.cycles < 0:
            raise ValueError(f"cycles must be a whole number from 0, got {self.cycles}")


@dataclasses.dataclass
class Result:
    net_power: float
    conduction_power: float
    drive_power: float
    controller_power: float
    idle_power: float
    received_power: float
    esr_loss: float
    mg_loss: float
    mo_loss: float
    diode_loss: float
    lx_discharge_loss: float
    input_loss: float
    drain_period: float
    drain_time: float
    trip_slope: float
    jitter: float
    drains_ended_by_code: int
    drains: int


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Tank:
    """Linear state equations of the tank in each switch state.

    The coil current flows from LX through the coil, its ESR and the EMF into C_R, so
    L di/dt = v_LX - R i - v_C - e(t) and C dv_C/dt = i. LX carries its own capacitance
    and is held by whichever switch or diode conducts (Inductively Coupled CMOS Power
    Receiver for Embedded Microsensors, chapter 4, section 4.1.1). The EMF rides along as
    a sine and cosine pair, so every interval is a constant linear system that the matrix
    exponential steps exactly.
    """

    def __init__(self, receiver):
        self.receiver = receiver
        self.omega = 2 * math.pi * receiver.frequency
        self.cache = {}

    def matrix(self, state, diode, clamped=False):
        receiver = self.receiver
        matrix = np.zeros((SIZE, SIZE))

        # coil and tuning capacitor
        matrix[CURRENT, LX] = 1 / receiver.inductance
        matrix[CURRENT, CURRENT] = -receiver.esr / receiver.inductance
        matrix[CURRENT, VC] = -1 / receiver.inductance
        matrix[CURRENT, SINE] = -receiver.emf / receiver.inductance
        matrix[VC, CURRENT] = 1 / receiver.capacitance

        # comparator input clamp, a conductance from its knee into VC
        if clamped:
            matrix[VC, VC] = -receiver.input_conductance / receiver.capacitance
            matrix[VC, ONE] = receiver.input_conductance * receiver.input_knee / receiver.capacitance

        # EMF phase
        matrix[SINE, COSINE] = self.omega
        matrix[COSINE, SINE] = -self.omega

        # LX node: the coil current leaves it, a switch or diode returns it
        matrix[LX, CURRENT] = -1 / receiver.c_lx
        conductance, target, battery = self.switch(state, diode)
        matrix[LX, LX] = -conductance / receiver.c_lx
        matrix[LX, ONE] = conductance * target / receiver.c_lx
        if battery:
            matrix[CHARGE, LX] = conductance
            matrix[CHARGE, ONE] = -conductance * receiver.vbat
        return matrix

    def switch(self, state, diode):
        receiver = self.receiver
        if state == RING:
            return 1 / receiver.r_mg, 0.0, False
        if state == DRAIN:
            return 1 / receiver.r_mo, receiver.vbat, True
        if diode == "high":
            return 1 / DIODE_RESISTANCE, receiver.vbat + receiver.diode_drop, True
        if diode == "low":
            return 1 / DIODE_RESISTANCE, -receiver.diode_drop, False
        return 0.0, 0.0, False

    def step_matrix(self, state, diode, clamped, duration):
        key = (state, diode, clamped, duration)
        if key not in self.cache:
            if len(self.cache) > 5000:
                self.cache.clear()
            self.cache[key] = expm(self.matrix(state, diode, clamped) * duration)
        return self.cache[key]

    def advance(self, vector, state, diode, duration, clamped=False):
        if duration <= 0:
            return vector.copy()
        return self.step_matrix(state, diode, clamped, round(duration, 16)) @ vector


class Simulation:
    """Steps the receiver from a cold start and keeps the power terms of every interval.

    The ring's growth between drains is stepped directly rather than taken from the
    closed-form skip loss (Inductively Coupled CMOS Power Receiver for Embedded
    Microsensors, chapter 5, section 5.2.2), whose shortcuts assume a Q far above 9.
    """

    ring_step = 0.25e-9
    switch_step = 0.02e-9

    def __init__(self, receiver, timing_shift=0.0, free_cycles=12, drains=28):
        receiver.check()
        self.receiver = receiver
        self.tank = Tank(receiver)
        self.timing_shift = timing_shift
        self.free_cycles = free_cycles
        self.drains = drains
        self.time = 0.0
        self.vector = np.zeros(SIZE)
        self.vector[COSINE] = 1.0
        self.vector[ONE] = 1.0
        self.state = RING
        self.diode = None
        self.clamped = False
        self.energy = dict(received=0.0, esr=0.0, mg=0.0, mo=0.0, diode=0.0, discharge=0.0, input=0.0)
        self.trips = []
        self.slopes = []
        self.drain_time = 0.0
        self.ended_by_code = 0

    # power terms, sampled at the ends of each step
    def powers(self, vector, time):
        receiver = self.receiver
        current = vector[CURRENT]
        lx = vector[LX]
        emf = receiver.emf * vector[SINE]
        terms = dict(received=-emf * current, esr=receiver.esr * current ** 2,
                     mg=0.0, mo=0.0, diode=0.0, discharge=0.0, input=0.0)
        if self.clamped:
            vc = vector[VC]
            terms["input"] = receiver.input_conductance * vc * (vc - receiver.input_knee)
        # The switch losses use the coil current, so the fast swing of LX when a
        # switch closes on its capacitance is left to the discharge term.
        if self.state == RING:
            terms["mg"] = receiver.r_mg * current ** 2
        elif self.state == DRAIN:
            terms["mo"] = receiver.r_mo * current ** 2
        elif self.diode == "high":
            drop = lx - receiver.vbat
            terms["diode"] = drop * drop / DIODE_RESISTANCE
        elif self.diode == "low":
            terms["diode"] = lx * lx / DIODE_RESISTANCE
        return terms

    def move(self, duration):
        """Advance by duration in the present state, trapezoidal sums for the losses."""
        before = self.powers(self.vector, self.time)
        after_vector = self.tank.advance(self.vector, self.state, self.diode, duration, self.clamped)
        after = self.powers(after_vector, self.time + duration)
        for name in self.energy:
            self.energy[name] += 0.5 * (before[name] + after[name]) * duration
        self.vector = after_vector
        self.time += duration

    def probe(self, duration):
        return self.tank.advance(self.vector, self.state, self.diode, duration, self.clamped)

    def root(self, function, duration, iterations=40):
        """Time within the next step at which function of the state changes sign."""
        low, high = 0.0, duration
        value_low = function(self.vector)
        for _ in range(iterations):
            middle = 0.5 * (low + high)
            value = function(self.probe(middle))
            if (value > 0) == (value_low > 0):
                low, value_low = middle, value
            else:
                high = middle
            if high - low < 1e-15:
                break
        return high

    def run_until(self, end, step, events=()):
        """Step to end, or to the first event (name, function) whose sign changes.

        The comparator's input clamp turns on and off on the way without ending the run.
        """
        knee = self.receiver.input_knee
        clamp = self.receiver.input_conductance > 0
        while self.time < end - 1e-15:
            duration = min(step, end - self.time)
            after = self.probe(duration)
            first = None
            candidates = list(events)
            if clamp:
                candidates.append(("clamp", lambda v: v[VC] - knee, self.clamped))
            for name, function, rising in candidates:
                value_before = function(self.vector)
                value_after = function(after)
                crossed = value_before < 0 <= value_after if rising else value_before > 0 >= value_after
                if crossed:
                    at = self.root(function, duration)
                    if first is None or at < first[0]:
                        first = (at, name)
            if first is None:
                self.move(duration)
                continue
            self.move(first[0])
            if first[1] == "clamp":
                self.clamped = not self.clamped
                continue
            return first[1]
        return None

    # diode clamp of LX during a dead time
    def dead_time(self, duration):
        receiver = self.receiver
        end = self.time + duration
        high = receiver.vbat + receiver.diode_drop
        low = -receiver.diode_drop
        while self.time < end - 1e-15:
            if self.diode is None:
                events = [("high", lambda v: v[LX] - high, True),
                          ("low", lambda v: v[LX] - low, False)]
                found = self.run_until(end, self.switch_step, events)
                if found:
                    self.diode = found
            elif self.diode == "high":
                # the diode lets go once its current, into the battery, has fallen to zero
                found = self.run_until(end, self.switch_step,
                                       [("off", lambda v: v[LX] - high, False)])
                if found:
                    self.diode = None
            else:
                found = self.run_until(end, self.switch_step,
                                       [("off", lambda v: v[LX] - low, True)])
                if found:
                    self.diode = None
        self.diode = None

    def drain_cycle(self, jitter):
        """One drain from the trip to MG closing again."""
        receiver = self.receiver
        slope = abs(self.vector[CURRENT]) / receiver.capacitance
        self.slopes.append(slope)
        self.trips.append(self.time)

        # trip: dynamic delay, then the offset moved onto the time axis
        delay = receiver.trip_delay - receiver.offset / slope + jitter + self.timing_shift
        if delay < 0:
            raise ValueError("the trip would come before the crossing; offset too large")
        self.run_until(self.time + delay, self.ring_step)

        # first dead time, LX lifted by the coil
        opened = self.time
        self.state = DEAD_ON
        self.dead_time(receiver.dead_on)

        # drain into VBAT through MO, ended by the code or at zero current
        self.state = DRAIN
        started = self.time
        limit = opened + receiver.on_time
        found = self.run_until(limit, self.switch_step,
                               [("zero", lambda v: v[CURRENT], True)])
        if found:
            self.run_until(min(limit, self.time + receiver.stop_delay), self.switch_step)
        if self.time >= limit - 1e-15:
            self.ended_by_code += 1
        self.drain_time += self.time - started

        # second dead time, then MG discharges LX
        self.state = DEAD_OFF
        self.dead_time(receiver.dead_off)
        self.energy["discharge"] += 0.5 * receiver.c_lx * self.vector[LX] ** 2
        self.state = RING

    def next_falling_crossing(self, longest=100e-6):
        found = self.run_until(self.time + longest, self.ring_step,
                               [("crossing", lambda v: v[VC], False)])
        if found is None:
            raise ValueError(f"VC does not cross zero within {longest * 1e6:.0f} us")

    def step_past_crossing(self):
        self.run_until(self.time + 1e-12, self.ring_step)

    def run(self, jitter=0.0):
        receiver = self.receiver

        # free ring from a cold start
        for _ in range(self.free_cycles):
            self.next_falling_crossing()
            self.step_past_crossing()

        # a drain at every NCYC+1 falling crossing
        marks = []
        for _ in range(self.drains + 1):
            for count in range(receiver.cycles + 1):
                self.next_falling_crossing()
                if count < receiver.cycles:
                    self.step_past_crossing()
            marks.append((self.time, dict(self.energy), self.vector[CHARGE],
                          self.drain_time, self.ended_by_code))
            self.drain_cycle(jitter)
        return marks


def summarise(receiver, marks, jitter=0.0, slope=0.0, periods=12):
    start_time, start_energy, start_charge, start_drain, start_code = marks[-1 - periods]
    end_time, end_energy, end_charge, end_drain, end_code = marks[-1]
    span = end_time - start_time
    energy = {name: (end_energy[name] - start_energy[name]) / span for name in end_energy}
    conduction = receiver.vbat * (end_charge - start_charge) / span
    drive = receiver.vbat * receiver.switched_charge * periods / span
    controller = receiver.vbat * receiver.controller_current
    idle = receiver.vbat * receiver.idle_current
    return Result(
        net_power=conduction - drive - controller - idle,
        conduction_power=conduction,
        drive_power=drive,
        controller_power=controller,
        idle_power=idle,
        received_power=energy["received"],
        esr_loss=energy["esr"],
        mg_loss=energy["mg"],
        mo_loss=energy["mo"],
        diode_loss=energy["diode"],
        lx_discharge_loss=energy["discharge"],
        input_loss=energy["input"],
        drain_period=span / periods,
        drain_time=(end_drain - start_drain) / periods,
        trip_slope=slope,
        jitter=jitter,
        drains_ended_by_code=end_code - start_code,
        drains=periods,
    )


def hermite_points(count):
    """Gauss-Hermite nodes and weights for the mean over a unit normal variable."""
    nodes, weights = np.polynomial.hermite.hermgauss(count)
    return nodes * math.sqrt(2.0), weights / math.sqrt(math.pi)


def predict(receiver, points=5, periods=12):
    """Net battery power, averaged over the comparator's timing jitter.

    The input-referred noise becomes a timing jitter of noise over the slope of VC at the
    trip, and the power is averaged over a normal distribution of that jitter.
    """
    receiver.check()
    simulation = Simulation(receiver)
    marks = simulation.run()
    slope = float(np.mean(simulation.slopes[-periods:]))
    nominal = summarise(receiver, marks, 0.0, slope, periods)
    jitter = receiver.noise / slope
    if jitter == 0:
        return nominal

    # average over the jitter
    nodes, weights = hermite_points(points)
    total = None
    for node, weight in zip(nodes, weights):
        shifted = Simulation(receiver, timing_shift=node * jitter)
        result = summarise(receiver, shifted.run(), jitter, slope, periods)
        values = dataclasses.asdict(result)
        if total is None:
            total = {name: 0.0 for name in values}
        for name, value in values.items():
            total[name] += weight * value
    total["trip_slope"] = slope
    total["jitter"] = jitter
    total["drains"] = periods
    total["drains_ended_by_code"] = int(round(total["drains_ended_by_code"]))
    return Result(**total)
