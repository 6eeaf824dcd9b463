"""Conversion measurements from ngspice wrdata files."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GAIN_CPF = 20.0
GAIN_TOLERANCE = 0.30
COUNT_BITS = 12


class MeasureError(Exception):
    """A waveform file is missing, garbled or lacks an event."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path} has no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of the wrong width")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return {name: data[:, k] for k, name in enumerate(header)}


def rising_edges(time, value, threshold, hysteresis=0.0):
    """Times at which value crosses threshold upwards, with optional hysteresis."""
    high = threshold + hysteresis / 2
    low = threshold - hysteresis / 2
    state = value[0] > high
    edges = []
    for k in range(1, len(value)):
        if not state and value[k] > high:
            # interpolate the crossing of the threshold itself
            v0, v1 = value[k - 1], value[k]
            t0, t1 = time[k - 1], time[k]
            fraction = 0.0 if v1 == v0 else (threshold - v0) / (v1 - v0)
            edges.append(t0 + min(max(fraction, 0.0), 1.0) * (t1 - t0))
            state = True
        elif state and value[k] < low:
            state = False
    return np.array(edges)


def sample(time, value, at):
    """Value at time at, by linear interpolation."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"sample at {at:g} s lies outside the record")
    return float(np.interp(at, time, value))


def word(signals, names, at, threshold):
    """Unsigned integer from bit waveforms listed MSB first."""
    result = 0
    for name in names:
        result = (result << 1) | int(sample(signals["time"], signals[name], at) > threshold)
    return result


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


@dataclass
class Conversion:
    address: int
    swad: int
    count: int
    csen_edges: int
    latch_valid: int
    cend: int
    cerr: int
    start: float
    latch_time: float

    def ok(self, expected_address, capacitance_pf, gain_cpf=GAIN_CPF):
        nominal = gain_cpf * capacitance_pf
        return (self.address == expected_address and self.swad == expected_address
                and self.csen_edges == 1
                and self.latch_valid == 1 and self.cend == 1 and self.cerr == 0
                and abs(self.count - nominal) <= GAIN_TOLERANCE * nominal)


def conversions(digital, csen_time, csen, vddl, settle=5e-9):
    """Split the record at each Cstart and read back every finished conversion."""
    threshold = vddl / 2
    time = digital["time"]
    starts = rising_edges(time, digital["cstart"], threshold)
    csen_edges = rising_edges(csen_time, csen, threshold, hysteresis=0.1 * vddl)
    latch = rising_edges(time, digital["lv"], threshold)
    ends = rising_edges(time, digital["cend"], threshold)
    count_names = [f"q{bit}" for bit in range(COUNT_BITS - 1, -1, -1)]

    result = []
    bounds = list(starts) + [time[-1]]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        in_window = lambda edges: edges[(edges >= start) & (edges < stop)]
        latch_here = in_window(latch)
        if len(latch_here) == 0:
            continue
        at = latch_here[0] + settle
        result.append(Conversion(
            address=word(digital, ["cadr1", "cadr0"], start + settle, threshold),
            swad=word(digital, ["swad1", "swad0"], at, threshold),
            count=word(digital, count_names, at, threshold),
            csen_edges=len(in_window(csen_edges)),
            latch_valid=len(latch_here),
            cend=len(in_window(ends)),
            cerr=word(digital, ["cerr"], at, threshold),
            start=start,
            latch_time=latch_here[0],
        ))
    return result


def judge_scan(found, capacitances_pf, gain_cpf=GAIN_CPF):
    """Channels of the first scan that converted correctly, in order from channel 0."""
    passed = 0
    for channel, capacitance in enumerate(capacitances_pf):
        if channel < len(found) and found[channel].ok(channel, capacitance, gain_cpf):
            passed += 1
    return passed


def post_setting():
    """Run folder and vddl of a post script that signoff starts after a conversion deck."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDDL is not set") from None
    return folder, vddl


def run_records(folder, vddl):
    """Controller and csen records of a conversion run, and the conversions read from them."""
    digital = read_wrdata(Path(folder) / "convert_digital.txt")
    analog = read_wrdata(Path(folder) / "convert_analog.txt")
    return digital, analog, conversions(digital, analog["time"], analog["v(csen)"], vddl)
