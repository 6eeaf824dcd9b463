"""Figures of the wake bench from its waveform files."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spurt.measure import MeasureError, post_setting, rising_edges, run_records

ELECTRODE_PF = 10.0

# release of the host's power-down in bench/convert_channel.inc
RELEASE = 1e-6


def main():
    try:
        folder, vddl = post_setting()
    except MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 2
    try:
        digital, analog, found = run_records(folder, vddl)
        if len(found) < 2:
            raise MeasureError(f"{len(found)} conversions finished, not two")
        first, steady = found[0], found[1]
        for conversion in (first, steady):
            if not conversion.ok(0, ELECTRODE_PF):
                raise MeasureError(f"channel 0 did not convert cleanly: {conversion}")

        # the first Cstart must come after the wake, not before the release
        starts = rising_edges(digital["time"], digital["cstart"], vddl / 2)
        if len(starts) == 0 or starts[0] < RELEASE:
            raise MeasureError("a conversion started before the host released power-down")
        print(f"wake_cstart_us = {(starts[0] - RELEASE) * 1e6:.3f}")
        print(f"first_count = {first.count}")
        print(f"steady_count = {steady.count}")
        print(f"wake_shift_counts = {abs(first.count - steady.count)}")
    except (MeasureError, KeyError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
