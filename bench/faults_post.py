"""Figures of the electrode-fault bench from its waveform files."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spurt.measure import MeasureError, post_setting, read_wrdata, run_records

ELECTRODES_PF = [5.0, 7.5, 5.0, 7.5]
C_ER = 200

# fault switching times of bench/convert_faults.sp
TIE_ON, SHORT_ON, TIE_OFF = 15.3e-6, 18e-6, 23.5e-6


def during(conversion, time):
    return conversion.start <= time < conversion.latch_time


def main():
    try:
        folder, vddl = post_setting()
    except MeasureError as error:
        print(f"faults_post: {error}", file=sys.stderr)
        return 2
    try:
        digital, analog, found = run_records(folder, vddl)
        tie = read_wrdata(folder / "convert_tie.txt")
        # The first two scans must finish; the third may not, if the shorted channel never overruns.
        if len(found) < 8:
            raise MeasureError(f"{len(found)} conversions finished, not the first two scans of four")
        if [c.address for c in found[:12]] != ([0, 1, 2, 3] * 3)[:len(found[:12])]:
            raise MeasureError("the scans did not run channels 0 to 3 in turn")
        first, second, third = found[0:4], found[4:8], found[8:12]

        # each fault must switch where the bench means it to
        if not during(second[0], TIE_ON):
            raise MeasureError("the tie did not close while channel 0 converted in the second scan")
        if not (second[0].latch_time <= SHORT_ON and (len(third) == 0 or SHORT_ON < third[0].start)):
            raise MeasureError("the short did not close between channel 0's conversions")
        if len(third) == 4 and not third[0].start <= TIE_OFF < third[1].start:
            raise MeasureError("the tie did not open while channel 0 overran in the third scan")

        for channel, conversion in enumerate(first):
            print(f"count{channel} = {conversion.count}")
        healthy = all(c.ok(n, ELECTRODES_PF[n]) for n, c in enumerate(first))
        print(f"first_scan_ok = {int(healthy)}")

        # electrode 3 tied high: cerr at Cstart, the other three within a count
        tied = second[3]
        shifts = [abs(second[n].count - first[n].count) for n in range(3)]
        tied_ok = (tied.cerr == 1 and tied.count == 0
                   and all(second[n].cerr == 0 for n in range(3)))
        print(f"tied_count3 = {tied.count}")
        print(f"tied_ok = {int(tied_ok and healthy)}")

        # electrode 0 shorted: it runs past C_ER and raises cerr, the other three within a count
        if len(third) == 4:
            short = third[0]
            shifts += [abs(third[n].count - first[n].count) for n in range(1, 4)]
            short_ok = (short.cerr == 1 and short.count > C_ER and short.csen_edges == 0
                        and all(third[n].cerr == 0 for n in range(1, 4)))
            print(f"short_count0 = {short.count}")
        else:
            print(f"faults_post: the third scan finished {len(third)} of its four conversions")
            short_ok = False
        print(f"short_ok = {int(short_ok and healthy)}")
        print(f"shift_counts = {max(shifts)}")

        # tie current, which the reset switch of channel 3 sinks while it is not selected
        time, current = tie["time"], tie["i(vtie)"]
        idle = (time > TIE_ON + 0.5e-6) & (time < second[3].start)
        if not idle.any():
            raise MeasureError("no record of the tie between its closing and channel 3's next Cstart")
        print(f"reset_ma = {float(np.max(current[idle])) * 1e3:.4f}")
    except (MeasureError, KeyError) as error:
        print(f"faults_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
