"""Behavioural model of the SPURT channel."""

import math
import re
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
F_CLK = 50e6
VTH = 2.0
RAMP_LOW, RAMP_HIGH = 0.05, 2.0

# bench interface: half the controller's 500 ps output edge, and the 50 ps csen input bridge
T_INTERFACE = 0.25e-9 + 0.05e-9

# S_STOP, S_END and the S_WAIT edge that starts the next channel
SEQUENCE_OVERHEAD = 3

# electrode of the start-charge run
START_ELECTRODE = 10e-12


class ModelError(Exception):
    """A table is missing, garbled or too short for the model."""


@dataclass
class Table:
    """One characterisation table, y against x, sorted by x."""

    name: str
    x: np.ndarray
    y: np.ndarray

    def at(self, value):
        """Linear interpolation inside the table, which must hold the value."""
        if value < self.x[0] or value > self.x[-1]:
            raise ModelError(f"table {self.name} spans {self.x[0]:g} to {self.x[-1]:g}, not {value:g}")
        return float(np.interp(value, self.x, self.y))

    def held(self, value):
        """Linear interpolation, held flat beyond the end points."""
        return float(np.interp(value, self.x, self.y))

    def require_span(self, low, high):
        if self.x[0] > low or self.x[-1] < high:
            raise ModelError(f"table {self.name} spans {self.x[0]:g} to {self.x[-1]:g}, "
                             f"short of {low:g} to {high:g}")
        return self


def read_tables(text):
    """Tables from lines 'table NAME X Y' in simulator output."""
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("table"):
            continue
        fields = line.split()
        if fields[0] != "table":
            continue
        if len(fields) != 4:
            raise ModelError(f"line {number} is garbled: {line!r}")
        try:
            x, y = float(fields[2]), float(fields[3])
        except ValueError as error:
            raise ModelError(f"line {number} is garbled: {line!r}") from error
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ModelError(f"line {number} is not finite: {line!r}")
        points.setdefault(fields[1], []).append((x, y))

    tables = {}
    for name, pairs in points.items():
        pairs.sort()
        x = np.array([p[0] for p in pairs])
        if np.any(np.diff(x) <= 0):
            raise ModelError(f"table {name} repeats a point")
        tables[name] = Table(name, x, np.array([p[1] for p in pairs]))
    return tables


def table(tables, name):
    try:
        return tables[name]
    except KeyError:
        raise ModelError(f"table {name} is missing") from None


def scalar(tables, name):
    found = table(tables, name)
    if len(found.y) != 1:
        raise ModelError(f"table {name} should hold one value")
    return float(found.y[0])


def integrate(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def rtl_timing(source):
    """Waits and synchroniser depth of the controller, read from its RTL."""
    found = {}
    for name in ("N_SENSE", "N_DSW", "N_WAKE"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", source)
        if not match:
            raise ModelError(f"the RTL has no parameter {name}")
        found[name] = int(match.group(1))
    match = re.search(r"logic\s*\[(\d+):0\]\s*csen_meta\s*;", source)
    if not match:
        raise ModelError("the RTL has no csen synchroniser")
    found["sync_stages"] = int(match.group(1)) + 1
    return found


@dataclass
class Channel:
    """Charge pump, vc node, buffer and comparator of one channel at one corner."""

    pump: Table              # charging current (A) against vc (V)
    charge_on: Table         # vc node capacitance (F) against vc, pump on vc
    charge_off: Table        # vc node capacitance (F) against vc, pump parked on vcp
    tracking: Table          # vcp - vc (V) against vc, pump parked on vcp
    comparator: Table        # delay to csen (s) against slope (V/s)
    r_tg: float              # transmission gate at VTH (Ohm)
    t_ls: float              # chg edge to chg_h (s)
    q_open: float            # charge left on vc and electrode when the reset switch opens (C)
    q_inject: float          # charge into vc at the chg_h edge, tracking share excluded (C)
    r_trace: float = 1e3
    sync_stages: int = 2
    f_clk: float = F_CLK

    def __post_init__(self):
        self.pump.require_span(RAMP_LOW, RAMP_HIGH)
        self.tracking.require_span(RAMP_LOW, RAMP_HIGH)

    def start_voltage(self, cs):
        return self.q_open / (cs + self.charge_off.held(0.0))

    def start_charge(self, cs):
        v0 = self.start_voltage(cs)
        return self.q_inject + shared_charge(self.charge_on, self.charge_off, self.tracking, v0)

    def ramp_time(self, cs, steps=400):
        """Time from the chg_h edge until vc reaches VTH.

        t = integral of (Cs + Cvc(V)) / I(V) dV from the start voltage to VTH,
        less the start charge at the pump's current, less the lag of the electrode
        behind vc through the gate and the trace at a steady ramp, (R_tg + R_trace) Cs.
        """
        v0 = self.start_voltage(cs)
        v = np.linspace(v0, VTH, steps + 1)
        current = np.array([self.pump.held(x) for x in v])
        capacitance = cs + np.array([self.charge_on.held(x) for x in v])
        charge_time = integrate(v, capacitance / current)
        return (charge_time - self.start_charge(cs) / self.pump.held(v0)
                - (self.r_tg + self.r_trace) * cs)

    def slope(self, cs):
        return self.pump.at(VTH) / (cs + self.charge_on.held(VTH))

    def delay(self, cs):
        """Time from the clock edge that raises chg to csen at the controller."""
        return T_INTERFACE + self.t_ls + self.ramp_time(cs) + self.comparator.at(self.slope(cs))

    def count_exact(self, cs):
        """Count without quantisation: the first clock edge after csen, then the synchroniser."""
        return self.delay(cs) * self.f_clk + self.sync_stages

    def count(self, cs):
        return math.ceil(self.delay(cs) * self.f_clk) + self.sync_stages

    def inl_pct(self, low=5e-12, high=140e-12, steps=270):
        """Largest distance of the count from the line through its end points, in % of that span."""
        cs = np.linspace(low, high, steps + 1)
        counts = np.array([self.count_exact(c) for c in cs])
        line = counts[0] + (counts[-1] - counts[0]) * (cs - low) / (high - low)
        return float(np.max(np.abs(counts - line)) / (counts[-1] - counts[0]) * 100)

    def full_scale(self, count=4095, low=5e-12, growth=1.1, steps=60):
        """Electrode whose exact count reaches count.

        The bracket grows from low by 10 % a step, so no electrode far past full scale is
        asked for: its slope would lie below the comparator table. Bisection then closes it.
        """
        if self.count_exact(low) >= count:
            raise ModelError(f"full scale of {count} counts lies below {low:g} F")
        high = low
        for _ in range(200):
            if self.count_exact(high) >= count:
                break
            low, high = high, high * growth
        else:
            raise ModelError(f"full scale of {count} counts lies beyond {high:g} F")
        for _ in range(steps):
            middle = (low + high) / 2
            if self.count_exact(middle) < count:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def scan_time(self, cs, n_sense, n_dsw, channels=4):
        cycles = n_sense + self.count(cs) + SEQUENCE_OVERHEAD + n_dsw
        return channels * cycles / self.f_clk

    def count_noise(self, cs, comparator_vrms, pump_noise, temperature):
        """Count noise in rms counts, quantisation excluded, from three sources.

        comparator: input noise over the slope at VTH
        pump: current noise integrated over the ramp, sigma_Q^2 = int S_i(f) |sin(pi f T) / (pi f)|^2 df
        reset: kT C left by the reset switch, sigma_t = sqrt(kT C) / I
        """
        current = self.pump.at(VTH)
        t_comparator = comparator_vrms / self.slope(cs)
        t_pump = windowed_charge_noise(pump_noise, self.ramp_time(cs)) / current
        kelvin = temperature + 273.15
        t_reset = math.sqrt(BOLTZMANN * kelvin * (cs + self.charge_off.held(0.0))) / current
        return math.sqrt(t_comparator**2 + t_pump**2 + t_reset**2) * self.f_clk


def average_current(awake, asleep, busy, rate):
    """Mean supply current of scans at rate (Hz), each busy for busy seconds and asleep otherwise."""
    period = 1.0 / rate
    if not 0 < busy <= period:
        raise ModelError(f"a scan of {busy * 1e6:.1f} us does not fit a period of {period * 1e6:.1f} us")
    return (awake * busy + asleep * (period - busy)) / period


def node_charge(charge, low, high, steps=200):
    """Charge taken by the vc node from low to high."""
    v = np.linspace(low, high, steps + 1)
    return integrate(v, np.array([charge.held(x) for x in v]))


def shared_charge(charge_on, charge_off, tracking, v):
    """Charge that the pump's output node brings onto vc when the pump switches over."""
    c_pump_node = charge_on.held(v) - charge_off.held(v)
    return c_pump_node * tracking.held(v)


def rms_noise(spectrum):
    """Root of the integral of a spectral density in units per root hertz."""
    return math.sqrt(integrate(spectrum.x, spectrum.y**2))


def windowed_charge_noise(current_noise, window):
    """rms charge of a current noise integrated over one window.

    Above 1/window the squared sinc is replaced by its mean, 1 / (2 (pi f)^2),
    because the table has too few points per decade to follow its ripple.
    """
    f = current_noise.x
    if f[0] * window > 0.1:
        raise ModelError(f"table {current_noise.name} starts above a tenth of 1/window")
    weight = np.where(f * window < 1.0,
                      (np.sin(np.pi * f * window) / (np.pi * f))**2,
                      1.0 / (2 * (np.pi * f)**2))
    return math.sqrt(integrate(f, current_noise.y**2 * weight))


def start_charges(electrode, vc, c_electrode, pump, charge_on, charge_off, tracking, v_from=0.8):
    """Charges at the start of a ramp from one run with a known electrode.

    electrode and vc are tables of voltage against time after the chg_h edge.
    Each later sample gives q = Ce dVe + Qvc(vc) - Qvc(vc0) - int I(vc) dt, whose mean
    is the charge brought in at the edge; the tracking share is then taken out. Samples
    below v_from are skipped because the buffer hands vc from one input pair to the other
    between 0.2 and 0.7 V, where the vc charge moves with the ramp's direction and speed.
    """
    if not np.array_equal(electrode.x, vc.x):
        raise ModelError("the start tables do not match")
    later = [k for k in range(len(vc.x)) if vc.y[k] >= v_from]
    if len(later) < 3:
        raise ModelError(f"the start run has fewer than three samples above {v_from:g} V")
    time, ve, v = electrode.x, electrode.y, vc.y
    q_open = c_electrode * ve[0] + charge_off.held(0.0) * v[0]

    current = np.array([pump.held(x) for x in v])
    delivered = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))
    injected = [c_electrode * (ve[k] - ve[0]) + node_charge(charge_on, v[0], v[k]) - delivered[k]
                for k in later]
    spread = max(injected) - min(injected)
    q_mean = float(np.mean(injected))
    return q_open, q_mean - shared_charge(charge_on, charge_off, tracking, v[0]), spread


def channel_from_tables(tables, sync_stages):
    """The model of one corner from the tables of the model bench."""
    pump, charge_on, charge_off = table(tables, "pump"), table(tables, "charge_on"), table(tables, "charge_off")
    tracking = table(tables, "tracking_off")
    q_open, q_inject, spread = start_charges(
        table(tables, "start_electrode"), table(tables, "start_vc"), START_ELECTRODE,
        pump, charge_on, charge_off, tracking)
    channel = Channel(pump=pump, charge_on=charge_on, charge_off=charge_off, tracking=tracking,
                      comparator=table(tables, "comparator_delay"),
                      r_tg=scalar(tables, "tg_resistance"), t_ls=scalar(tables, "ls_delay"),
                      q_open=q_open, q_inject=q_inject, sync_stages=sync_stages)
    return channel, spread
