"""Known-answer tests of the conversion measurements."""

import numpy as np
import pytest

from spurt.measure import (
    Conversion,
    MeasureError,
    conversions,
    judge_scan,
    mean_between,
    post_setting,
    read_wrdata,
    rising_edges,
    run_records,
    word,
)

VDDL = 1.2


def test_rising_edge_of_a_ramp_lands_on_the_threshold():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 2.0 * time / 1e-6
    edges = rising_edges(time, ramp, 0.6)
    assert edges == pytest.approx([0.3e-6], abs=1e-12)


def test_falling_ramp_gives_no_rising_edge():
    time = np.linspace(0, 1e-6, 101)
    assert len(rising_edges(time, 2.0 - 2.0 * time / 1e-6, 0.6)) == 0


def test_hysteresis_ignores_ripple_but_counts_real_pulses():
    time = np.arange(0, 100) * 1e-9
    value = np.zeros(100)
    value[10:20] = 1.2
    value[30] = 0.62
    value[31] = 0.58
    value[32] = 0.62
    value[50:60] = 1.2
    assert len(rising_edges(time, value, 0.6, hysteresis=0.12)) == 2
    assert len(rising_edges(time, value, 0.6)) == 4


def test_word_reads_msb_first():
    time = np.array([0.0, 1.0])
    signals = {"time": time, "a": np.full(2, 1.2), "b": np.zeros(2), "c": np.full(2, 1.2)}
    assert word(signals, ["a", "b", "c"], 0.5, 0.6) == 5
    assert word(signals, ["c", "b", "a"], 0.5, 0.6) == 5
    assert word(signals, ["b", "a"], 0.5, 0.6) == 1
    assert word(signals, ["a", "b"], 0.5, 0.6) == 2


def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-6, 11)
    current = 1e-6 * np.arange(11)
    assert mean_between(time, current, 2e-6, 6e-6) == pytest.approx(4e-6)
    with pytest.raises(MeasureError):
        mean_between(time, current, 6e-6, 2e-6)
    with pytest.raises(MeasureError):
        mean_between(time, current, 0.0, 20e-6)


def test_read_wrdata_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(a)\n")
    with pytest.raises(MeasureError):
        read_wrdata(empty)


def test_read_wrdata_names_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) i(b)\n 0 1 2\n 1e-9 3 4\n")
    signals = read_wrdata(good)
    assert list(signals) == ["time", "v(a)", "i(b)"]
    assert signals["i(b)"] == pytest.approx([2, 4])


def make_record(plan, step=1e-9, period=20e-9):
    """Digital and csen waveforms for a list of (address, count, csen_pulses, cerr)."""
    names = ["cstart", "cadr1", "cadr0", "lv", "cend", "cerr", "swad1", "swad0"] + [f"q{b}" for b in range(12)]
    length = 200 * len(plan) + 100
    time = np.arange(length) * step * 20
    digital = {"time": time}
    for name in names:
        digital[name] = np.zeros(length)
    csen = np.zeros(length)
    for index, (address, count, pulses, cerr) in enumerate(plan):
        base = 100 + 200 * index
        digital["cstart"][base:base + 1] = VDDL
        for bit, name in ((1, "cadr1"), (0, "cadr0")):
            digital[name][base:base + 150] = VDDL * ((address >> bit) & 1)
        for k in range(pulses):
            csen[base + 50 + 10 * k: base + 55 + 10 * k] = VDDL
        digital["lv"][base + 100] = VDDL
        for bit in range(12):
            digital[f"q{bit}"][base + 100:base + 150] = VDDL * ((count >> bit) & 1)
        for bit, name in ((1, "swad1"), (0, "swad0")):
            digital[name][base + 100:base + 150] = VDDL * ((address >> bit) & 1)
        digital["cerr"][base + 100:base + 150] = VDDL * cerr
        digital["cend"][base + 110] = VDDL
    return digital, time, csen


def scan(plan):
    """Conversions read back from a record made from plan."""
    digital, time, csen = make_record(plan)
    return conversions(digital, time, csen, VDDL, settle=10e-9)


def test_conversions_read_back_a_known_scan():
    plan = [(0, 200, 1, 0), (1, 440, 1, 0), (2, 101, 1, 0), (3, 99, 1, 0)]
    found = scan(plan)
    assert [c.address for c in found] == [0, 1, 2, 3]
    assert [c.swad for c in found] == [0, 1, 2, 3]
    assert [c.count for c in found] == [200, 440, 101, 99]
    assert judge_scan(found, [10, 22, 5, 5]) == 4


def test_double_csen_edge_fails_its_channel_only():
    plan = [(0, 200, 1, 0), (1, 440, 2, 0), (2, 101, 1, 0), (3, 99, 1, 0)]
    found = scan(plan)
    assert [c.csen_edges for c in found] == [1, 2, 1, 1]
    assert judge_scan(found, [10, 22, 5, 5]) == 3


def test_count_outside_thirty_percent_fails():
    plan = [(0, 139, 1, 0), (1, 573, 1, 0), (2, 129, 1, 0), (3, 71, 1, 0)]
    found = scan(plan)
    assert judge_scan(found, [10, 22, 5, 5]) == 2


def test_range_code_gain_moves_the_window():
    # 50 counts/pF at code 11: 250 and 500 pass, and the code-00 judgement fails both
    found = scan([(0, 250, 1, 0), (1, 500, 1, 0)])
    assert judge_scan(found, [5, 10], gain_cpf=50.0) == 2
    assert judge_scan(found, [5, 10]) == 0
    # 30 counts/pF at code 01: 340 lies beyond 30 % of 225 at 7.5 pF
    found = scan([(0, 150, 1, 0), (1, 340, 1, 0)])
    assert judge_scan(found, [5, 7.5], gain_cpf=30.0) == 1


def test_swapped_address_and_error_flag_fail():
    plan = [(1, 200, 1, 0), (0, 440, 1, 0), (2, 100, 1, 1), (3, 100, 1, 0)]
    found = scan(plan)
    assert judge_scan(found, [10, 22, 5, 5]) == 1


def test_conversion_ok_needs_every_flag():
    good = Conversion(address=2, swad=2, count=100, csen_edges=1, latch_valid=1, cend=1, cerr=0,
                      start=0.0, latch_time=1.0)
    assert good.ok(2, 5.0)
    assert not Conversion(**{**good.__dict__, "cend": 0}).ok(2, 5.0)
    assert not Conversion(**{**good.__dict__, "swad": 1}).ok(2, 5.0)
    assert not good.ok(2, 10.0)


def test_post_setting_needs_vddl(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    assert post_setting() == (tmp_path, 1.08)
    monkeypatch.setenv("SIGNOFF_VDDL", "one volt")
    with pytest.raises(MeasureError):
        post_setting()
    monkeypatch.delenv("SIGNOFF_VDDL")
    with pytest.raises(MeasureError):
        post_setting()


def test_run_records_need_both_files(tmp_path):
    (tmp_path / "convert_digital.txt").write_text("time cstart\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError):
        run_records(tmp_path, 1.2)
