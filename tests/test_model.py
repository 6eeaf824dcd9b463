"""Tests of the channel model's arithmetic."""

import math

import numpy as np
import pytest

from spurt.model import (F_CLK, T_INTERFACE, VTH, Channel, ModelError, Table, average_current,
                         read_tables, rtl_timing, start_charges, windowed_charge_noise)

CURRENT = 5e-6


def flat(name, value, low=0.0, high=2.0):
    return Table(name, np.array([low, high]), np.array([value, value]))


def ideal_channel(**changes):
    parts = dict(pump=flat("pump", CURRENT), charge_on=flat("charge_on", 0.0),
                 charge_off=flat("charge_off", 0.0), tracking=flat("tracking", 0.0),
                 comparator=flat("comparator", 0.0, 1e3, 1e8), r_tg=0.0, t_ls=0.0,
                 q_open=0.0, q_inject=0.0, r_trace=0.0)
    parts.update(changes)
    return Channel(**parts)


# ideal tables
def test_ideal_tables_give_the_exact_count():
    channel = ideal_channel()
    for cs in (5e-12, 22e-12, 140e-12):
        ramp = cs * VTH / CURRENT
        assert channel.ramp_time(cs) == pytest.approx(ramp, rel=1e-12)
        assert channel.count(cs) == math.ceil((ramp + T_INTERFACE) * F_CLK) + 2
    # 22 pF at 5 uA is 8.8 us, so 440 cycles and the part cycle of the interface, then two stages
    assert channel.count(22e-12) == 443


def test_ideal_tables_are_straight():
    assert ideal_channel().inl_pct() == pytest.approx(0.0, abs=1e-9)


def test_lag_start_charge_and_delays_shift_the_time():
    cs = 22e-12
    base = ideal_channel().delay(cs)
    assert ideal_channel(r_tg=1e3).delay(cs) == pytest.approx(base - 1e3 * cs)
    assert ideal_channel(q_inject=0.1e-12).delay(cs) == pytest.approx(base - 0.1e-12 / CURRENT)
    assert ideal_channel(t_ls=3e-9).delay(cs) == pytest.approx(base + 3e-9)
    assert ideal_channel(charge_on=flat("charge_on", 0.3e-12)).delay(cs) == \
        pytest.approx(base + 0.3e-12 * VTH / CURRENT)


def test_doubling_the_current_halves_the_ramp():
    channel = ideal_channel(pump=flat("pump", 2 * CURRENT))
    assert channel.ramp_time(40e-12) == pytest.approx(ideal_channel().ramp_time(40e-12) / 2)


# a slope-dependent delay
def test_delay_in_root_of_inverse_slope_gives_its_known_inl():
    # delay = a sqrt(1/slope) = a sqrt(Cs / I) is concave in Cs: its largest distance from
    # the chord through 5 and 140 pF lies where the derivative equals the chord's slope.
    a = 3e-5
    slopes = np.geomspace(1e3, 1e8, 4000)
    comparator = Table("comparator", slopes, a / np.sqrt(slopes))
    channel = ideal_channel(comparator=comparator)

    low, high = 5e-12, 140e-12
    f = lambda cs: a * math.sqrt(cs / CURRENT) * F_CLK
    chord = (f(high) - f(low)) / (high - low)
    # f'(cs) = a F_CLK / (2 sqrt(cs I)) equals the chord at cs = (a F_CLK / (2 chord))^2 / I
    peak = (a * F_CLK / (2 * chord)) ** 2 / CURRENT
    distance = f(peak) - (f(low) + chord * (peak - low))
    span = (high - low) * VTH / CURRENT * F_CLK + f(high) - f(low)
    assert channel.inl_pct(steps=2700) == pytest.approx(distance / span * 100, rel=2e-3)


def test_a_slope_outside_the_comparator_table_fails():
    comparator = Table("comparator", np.array([1e5, 1e6]), np.array([10e-9, 5e-9]))
    with pytest.raises(ModelError, match="comparator"):
        ideal_channel(comparator=comparator).inl_pct()


# noise
def test_white_current_noise_over_a_window():
    # var(Q) = S T / 2 for a one-sided density S over a window T
    density = 1e-12
    window = 16e-6
    f = np.geomspace(1.0, 1e10, 4000)
    noise = Table("pump_noise", f, np.full_like(f, density))
    assert windowed_charge_noise(noise, window) == pytest.approx(
        math.sqrt(density**2 * window / 2), rel=0.02)


def test_count_noise_adds_its_sources_in_power():
    channel = ideal_channel()
    silent = Table("pump_noise", np.array([1.0, 1e9]), np.zeros(2))
    cs = 40e-12
    comparator = 1e-3
    slope = CURRENT / cs
    reset = math.sqrt(1.380649e-23 * 300.0 * cs) / CURRENT
    expected = math.hypot(comparator / slope, reset) * F_CLK
    assert channel.count_noise(cs, comparator, silent, 300.0 - 273.15) == pytest.approx(expected)
    # twice the comparator noise, nearly twice the count noise, as the reset part is small
    doubled = channel.count_noise(cs, 2 * comparator, silent, 300.0 - 273.15)
    assert doubled == pytest.approx(math.hypot(2 * comparator / slope, reset) * F_CLK)


# start charge
def test_start_charge_of_a_ramp_with_a_known_step():
    c_electrode = 10e-12
    time = np.arange(31) * 1e-7
    step = 0.13e-12
    ve = (step + CURRENT * time) / c_electrode
    ve[0] = 0.0
    electrode = Table("start_electrode", time, ve)
    vc = Table("start_vc", time, ve.copy())
    q_open, q_inject, spread = start_charges(electrode, vc, c_electrode, flat("pump", CURRENT),
                                             flat("on", 0.0), flat("off", 0.0), flat("track", 0.0))
    assert q_open == 0.0
    assert q_inject == pytest.approx(step, rel=1e-6)
    assert spread == pytest.approx(0.0, abs=1e-20)


# tables
def test_read_tables_sorts_points():
    tables = read_tables("noise\ntable pump 1.0 5e-6\ntable pump 0.05 4.9e-6\ntable ls_delay 0 6e-10\n")
    assert list(tables["pump"].x) == [0.05, 1.0]
    assert list(tables["pump"].y) == [4.9e-6, 5e-6]
    assert tables["ls_delay"].y[0] == 6e-10


@pytest.mark.parametrize("line", ["table pump 0.5 abc", "table pump 0.5", "table pump 0.5 1 2",
                                  "table pump 0.5 nan"])
def test_a_garbled_table_line_fails(line):
    with pytest.raises(ModelError):
        read_tables(f"table pump 0.05 5e-6\n{line}\n")


def test_a_repeated_point_fails():
    with pytest.raises(ModelError, match="repeats"):
        read_tables("table pump 0.05 5e-6\ntable pump 0.05 5.1e-6\n")


@pytest.mark.parametrize("low, high", [(0.1, 2.0), (0.05, 1.9)])
def test_a_pump_table_short_of_the_ramp_fails(low, high):
    with pytest.raises(ModelError, match="short of"):
        ideal_channel(pump=flat("pump", CURRENT, low, high))


def test_rtl_timing_reads_the_waits():
    source = ("parameter int N_DSW   = 4,\nparameter int N_SENSE = 6,\nparameter int N_WAKE  = 250\n"
              "logic [2:0] csen_meta;\n")
    assert rtl_timing(source) == {"N_SENSE": 6, "N_DSW": 4, "N_WAKE": 250, "sync_stages": 3}
    with pytest.raises(ModelError):
        rtl_timing("parameter int N_DSW = 4\nlogic [1:0] csen_meta;\n")


# full scale and range codes
def test_full_scale_of_ideal_tables_is_known():
    channel = ideal_channel()
    # count_exact = (Cs VTH / I + T_INTERFACE) F_CLK + 2 reaches 4095 at this electrode
    expected = ((4095 - 2) / F_CLK - T_INTERFACE) * CURRENT / VTH
    assert channel.full_scale() == pytest.approx(expected, rel=1e-9)
    assert channel.full_scale(1000) == pytest.approx(((1000 - 2) / F_CLK - T_INTERFACE) * CURRENT / VTH,
                                                     rel=1e-9)


def test_a_smaller_current_lowers_full_scale_in_proportion():
    code_00 = ideal_channel()
    code_11 = ideal_channel(pump=flat("pump", CURRENT / 2.5))
    assert code_00.full_scale() / code_11.full_scale() == pytest.approx(2.5, rel=1e-6)


def test_full_scale_out_of_reach_fails():
    with pytest.raises(ModelError, match="full scale"):
        ideal_channel(comparator=flat("comparator", 0.0, 1e-6, 1e8)).full_scale(count=10**12)


def test_full_scale_below_the_first_electrode_fails():
    with pytest.raises(ModelError, match="full scale"):
        ideal_channel().full_scale(count=50)


# scan with sleep
def test_average_current_weights_awake_and_asleep():
    # 100 us busy at 80 uA in an 8333 us period, 0.5 uA asleep the rest
    expected = (80e-6 * 100e-6 + 0.5e-6 * (1 / 120 - 100e-6)) * 120
    assert average_current(80e-6, 0.5e-6, 100e-6, 120) == pytest.approx(expected, rel=1e-12)
    assert average_current(0.5e-6, 80e-6, 100e-6, 120) != pytest.approx(expected, rel=1e-3)


def test_scan_longer_than_its_period_fails():
    with pytest.raises(ModelError, match="does not fit"):
        average_current(80e-6, 0.5e-6, 10e-3, 120)
