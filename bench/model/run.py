"""Model bench: block tables, the model, and one transistor conversion."""

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from spurt.measure import MeasureError, conversions, read_wrdata
from spurt.model import (BOLTZMANN, ModelError, average_current, channel_from_tables, read_tables,
                         rms_noise, rtl_timing, scalar, table)

DECKS = ["pump_table", "vc_charge", "tg_resistance", "start", "comp_table", "noise", "supply"]
AGREEMENT_ELECTRODE = 22e-12
NOISE_ELECTRODE = 40e-12
SCAN_ELECTRODE = 140e-12
SLEEP_ELECTRODE = 40e-12
SCAN_RATE = 120.0
RANGE_CODES = ("01", "10", "11")
RANGE_LOW = 5e-12
FAILURES = ("error", "simulation(s) aborted", "timestep too small", "transient op")
# a co-simulator that did not load only warns, and the controller then never moves
FATAL_WARNINGS = ("mismatched xspice/co-simulator",)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in
                ("HEADER", "NETLIST", "DIR", "TEMP", "VDDL", "CORNER")}
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; run this bench through signoff") from None


def prepare(work):
    """Write a start-up file with the kit's device libraries and one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in
             ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (work / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1", ""]))


def substitute(text, env):
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for key, value in (("@HEADER@", env["HEADER"]), ("@NETLIST@", env["NETLIST"]),
                       ("@STDCELLS@", str(stdcells)), ("@ROOT@", str(ROOT))):
        text = text.replace(key, value)
    return text


def simulate(name, text, work):
    """Run one deck in batch mode and return its output, failing on any error."""
    deck = work / f"{name}.sp"
    deck.write_text(text)
    print(f"model: simulating {name}", flush=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise ModelError(f"ngspice stopped on {name} with code {run.returncode}")
    for line in output.splitlines():
        lowered = line.lower()
        if (any(word in lowered for word in FAILURES) and "warning" not in lowered) or \
                any(word in lowered for word in FATAL_WARNINGS):
            raise ModelError(f"{name}: {line.strip()}")
    return output


def agreement_deck(env):
    """The convert bench with channel 0 alone at 22 pF, stopped at its first Cend."""
    text = (ROOT / "bench/convert.sp").read_text()
    shared = (ROOT / "bench/convert_channel.inc").read_text()
    edits = [
        (".include $ROOT/spice/spurt_channel.spice",
         ".include @HEADER@\n.include @NETLIST@\n.include @STDCELLS@\n"
         ".include @ROOT@/spice/spurt_channel.spice"),
        (".include $ROOT/spice/spurt_channel_wires.spice", ".include @ROOT@/spice/spurt_channel_wires.spice"),
        (".include $ROOT/bench/convert_channel.inc", shared),
        ("$ROOT/build/rtl/spurt_ctrl.vvp", "@ROOT@/build/rtl/spurt_ctrl.vvp"),
        ("ce0 e0 0 10p\nce1 e1 0 22p", "ce0 e0 0 22p\nce1 e1 0 10p"),
        (".param rng=0 c_er=4000 chan_en=15 host_pd=0", ".param rng=0 c_er=4000 chan_en=1 host_pd=0"),
        ("stop when v(done) > 0.8\ntran 5n 40u", "stop when v(cend) > 0.8\ntran 5n 20u"),
        ("wrdata convert_analog.txt v(csen) i(vdda) i(vddl)", "wrdata convert_analog.txt v(csen)"),
    ]
    for old, new in edits:
        if old not in text:
            raise ModelError(f"bench/convert.sp no longer holds {old.splitlines()[0]!r}")
        text = text.replace(old, new)
    return substitute(text, env)


def transistor_count(env, work):
    if not (ROOT / "build/rtl/spurt_ctrl.vvp").is_file():
        raise ModelError("build/rtl/spurt_ctrl.vvp is missing; run make rtl")
    simulate("agreement", agreement_deck(env), work)
    try:
        digital = read_wrdata(work / "convert_digital.txt")
        analog = read_wrdata(work / "convert_analog.txt")
        found = conversions(digital, analog["time"], analog["v(csen)"], float(env["VDDL"]))
    except (MeasureError, KeyError) as error:
        raise ModelError(f"agreement: {error}") from error
    if not found or found[0].address != 0 or found[0].cerr or found[0].csen_edges != 1:
        raise ModelError("agreement: channel 0 did not convert cleanly")
    return found[0].count


def range_codes(channel, tables):
    """Gain, full scale and INL at every range code, from the pump table of that code.

    INL runs from 5 pF to 140 pF or to full scale, whichever is smaller.
    """
    channels = {"00": channel}
    for code in RANGE_CODES:
        channels[code] = dataclasses.replace(channel, pump=table(tables, f"pump_{code}"))
    for code, coded in channels.items():
        full_scale = coded.full_scale()
        high = min(SCAN_ELECTRODE, math.floor(full_scale * 1e12) * 1e-12)
        gain = (coded.count_exact(high) - coded.count_exact(RANGE_LOW)) / ((high - RANGE_LOW) * 1e12)
        print(f"model: range code {code}, gain {gain:.2f} counts/pF, full scale {full_scale * 1e12:.1f} pF, "
              f"INL over 5 to {high * 1e12:.0f} pF", flush=True)
        print(f"gain_cpf_{code} = {gain:.3f}")
        print(f"fullscale_pf_{code} = {full_scale * 1e12:.2f}")
        print(f"inl_pct_{code} = {coded.inl_pct(RANGE_LOW, high):.4f}")
        print(f"count_22pf_{code} = {coded.count(22e-12)}")

    # 80 pF at code 11 lies past full scale at +9 % gain; its ramp is the slowest the model meets
    print(f"count_80pf_11 = {channels['11'].count_exact(80e-12):.1f}")


def sleep_current(channel, tables, rtl):
    """Mean supply current of a scan of four 40 pF electrodes at 120 Hz, asleep in between.

    Each scan is awake for the controller's wake and the four conversions, and the channel
    draws the current of a conversion for all of that time.
    """
    awake, asleep = scalar(tables, "supply_awake"), scalar(tables, "supply_sleep")
    if asleep <= 0 or awake <= asleep:
        raise ModelError(f"supply: awake {awake:g} A and asleep {asleep:g} A are not a power-down")
    busy = rtl["N_WAKE"] / channel.f_clk + channel.scan_time(SLEEP_ELECTRODE, rtl["N_SENSE"], rtl["N_DSW"])
    mean = average_current(awake, asleep, busy, SCAN_RATE)
    print(f"model: a 120 Hz scan of four 40 pF electrodes is awake {busy * 1e6:.1f} us of each "
          f"{1e6 / SCAN_RATE:.0f} us", flush=True)
    print(f"idd_awake_ua = {awake * 1e6:.3f}")
    print(f"idd_sleep_ua = {asleep * 1e6:.5f}")
    print(f"scan_busy_us = {busy * 1e6:.2f}")
    print(f"idd_120hz_ua = {mean * 1e6:.4f}")


def rppd_noise_ratio(tables, temperature):
    resistance = scalar(tables, "rppd_resistance")
    expected = (4 * BOLTZMANN * (temperature + 273.15) * resistance) ** 0.5
    return scalar(tables, "rppd_noise") / expected


def main():
    env = environment()
    work = Path(env["DIR"])
    temperature = float(env["TEMP"])
    prepare(work)
    rtl = rtl_timing((ROOT / "rtl/spurt_ctrl.sv").read_text())

    # block tables at this corner
    output = ""
    for name in DECKS:
        output += simulate(name, substitute((ROOT / f"bench/model/{name}.sp").read_text(), env), work)
    tables = read_tables(output)
    channel, spread = channel_from_tables(tables, rtl["sync_stages"])
    print(f"model: start charge {channel.q_inject * 1e15:.2f} fC, "
          f"spread over the samples {spread * 1e15:.2f} fC")

    # rppd resistors must make thermal noise before the noise figure counts
    ratio = rppd_noise_ratio(tables, temperature)
    print(f"rppd_noise_ratio = {ratio:.4f}")
    if not 0.8 < ratio < 1.25:
        raise ModelError(f"the rppd test resistor gives {ratio:.3f} of its thermal noise")

    # refuse the noise of a parked pump, whose trip latch settled in its set state
    if scalar(tables, "noise_pump_current") < 1e-6:
        raise ModelError("noise: the pump is parked, its current is under 1 uA")

    # model figures
    comparator_vrms = rms_noise(table(tables, "comparator_noise")) / scalar(tables, "comparator_gain")
    noise = channel.count_noise(NOISE_ELECTRODE, comparator_vrms, table(tables, "pump_noise"), temperature)
    model_count = channel.count(AGREEMENT_ELECTRODE)
    print("model: count noise is estimated from .noise, because ngspice has no periodic noise "
          "analysis and its devices are silent in transient")
    print(f"comparator_noise_uv = {comparator_vrms * 1e6:.1f}")
    print(f"count_5pf = {channel.count(5e-12)}")
    print(f"count_140pf = {channel.count(SCAN_ELECTRODE)}")
    print(f"inl_pct = {channel.inl_pct():.4f}")
    print(f"noise_counts = {noise:.4f}")
    print(f"scan_us = {channel.scan_time(SCAN_ELECTRODE, rtl['N_SENSE'], rtl['N_DSW']) * 1e6:.2f}")
    print(f"model_count_22pf = {model_count}")
    range_codes(channel, tables)
    sleep_current(channel, tables, rtl)

    # one transistor conversion at 22 pF on the same corner
    measured = transistor_count(env, work)
    print(f"transistor_count_22pf = {measured}")
    print(f"agree_pct = {abs(model_count - measured) / measured * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
