#-------------------------------------------------------------------------------
# post_modulator.py    Corrected mean of a modulator testbench run
#-------------------------------------------------------------------------------
"""Prints the corrected-mean figures of one modulator run.

Run after the deck, in the project's root, with SIGNOFF_DIR naming the run's
folder. Exits non-zero when the record is missing or unusable.
"""

import argparse
import os
import sys

from angmod.blockparams import CI_UNITS, CS_UNITS, VREF
from angmod.mean import (SampleError, capture_misses, corrected_mean, decisions_from_record,
                         read_record)

FULL_SCALE_V = VREF   # differential reference, 1 FS
CAP_RATIO = CI_UNITS / CS_UNITS   # Ci / Cs, from the capacitor cell's unit counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=int, required=True, help="cycles before the first counted bit")
    parser.add_argument("--count", type=int, required=True, help="counted bits")
    parser.add_argument("--record", default="record.txt", help="table written by the deck")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        record = read_record(os.path.join(folder, options.record))
        decisions, start, end = decisions_from_record(record, options.settle, options.count)
        mean = corrected_mean(decisions, start, end, CAP_RATIO, FULL_SCALE_V)
        misses = capture_misses(record, options.settle, options.count)
    except SampleError as error:
        print(f"ERROR {error}")
        return 1

    print(f"ones = {int((decisions > 0).sum())}")
    print(f"bits = {decisions.size}")
    print(f"capture_misses = {misses}")
    print(f"state_start_v = {start:.6g}")
    print(f"state_end_v = {end:.6g}")
    print(f"corrected_mean = {mean:.6g}")
    print(f"mean_error = {abs(mean - record.xin):.6g}")
    print(f"offset_mv = {(mean - record.xin) * FULL_SCALE_V * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
