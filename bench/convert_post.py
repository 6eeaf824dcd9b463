"""Figures of the convert bench from its waveform files."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spurt.measure import GAIN_CPF, MeasureError, judge_scan, mean_between, post_setting, run_records

ELECTRODES_PF = [10.0, 22.0, 5.0, 5.0]

# R_T of 200, 300, 400 and 500 kOhm at range codes 00 to 11
CODE_RESISTANCE = [200e3, 300e3, 400e3, 500e3]


def main():
    # the bench's electrodes in pF, channel 0 first, when they are not the four above
    electrodes = [float(value) for value in sys.argv[1:]] or ELECTRODES_PF
    try:
        code = int(float(os.environ.get("SIGNOFF_RNG", "0")))
        if not 0 <= code < len(CODE_RESISTANCE):
            raise ValueError(code)
        gain = GAIN_CPF * CODE_RESISTANCE[code] / CODE_RESISTANCE[0]
    except ValueError:
        print(f"convert_post: range code {os.environ.get('SIGNOFF_RNG')!r} is not 0 to 3", file=sys.stderr)
        return 2
    try:
        folder, vddl = post_setting()
    except MeasureError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 2
    try:
        digital, analog, found = run_records(folder, vddl)
        if not found:
            raise MeasureError("no conversion finished")
        for channel, conversion in enumerate(found[:len(electrodes)]):
            print(f"count{channel} = {conversion.count}")
            print(f"address{channel} = {conversion.address}")
            print(f"csen_edges{channel} = {conversion.csen_edges}")
        print(f"channels_ok = {judge_scan(found, electrodes, gain)}")
        if len(found) >= 2:
            gain = (found[1].count - found[0].count) / (electrodes[1] - electrodes[0])
            print(f"gain_cpf = {gain:.4f}")
        supply = -(analog["i(vdda)"] + analog["i(vddl)"])
        last = found[min(len(found), len(electrodes)) - 1].latch_time
        idd = mean_between(analog["time"], supply, found[0].start, last)
        print(f"idd_ua = {idd * 1e6:.3f}")
    except (MeasureError, KeyError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
