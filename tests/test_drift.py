"""Tests of the drift sweep reader on logs with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import drift_plots  # noqa: E402


def line(key, value, gain, channels=2):
    return (f"convert tt {key}={value}: count0=209, count1=449, channels_ok={channels}, "
            f"gain_cpf={gain}, idd_ua=84.0")


def test_sweep_is_read_in_order(tmp_path):
    log = tmp_path / "temperature.log"
    log.write_text("\n".join(["Configured netlists", line("temp", "85.0", 20.4),
                              line("temp", "-20.0", 19.7), line("vdd", "3.0", 20.1)]))
    assert drift_plots.read_sweep(log, "temp", [-20.0, 85.0]) == [(-20.0, 19.7), (85.0, 20.4)]
    assert drift_plots.read_sweep(log, "vdd", [3.0]) == [(3.0, 20.1)]


def test_missing_point_fails(tmp_path):
    log = tmp_path / "supply.log"
    log.write_text(line("vdd", "3.0", 20.1))
    with pytest.raises(drift_plots.DriftError, match="3.6"):
        drift_plots.read_sweep(log, "vdd", [3.0, 3.6])


def test_point_without_both_conversions_fails(tmp_path):
    log = tmp_path / "temperature.log"
    log.write_text(line("temp", "27.0", 20.0, channels=1))
    with pytest.raises(drift_plots.DriftError, match="both channels"):
        drift_plots.read_sweep(log, "temp", [27.0])


def test_empty_log_fails(tmp_path):
    log = tmp_path / "temperature.log"
    log.write_text("")
    with pytest.raises(drift_plots.DriftError):
        drift_plots.read_sweep(log, "temp", [27.0])
