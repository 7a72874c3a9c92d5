"""Production trim search of the island code.

Input: the count of ones of each of the 128 latches at each of the 8 island codes over 4,096
clocks (an 8 x 128 integer array, row = code). A latch is live at a code when its ones-fraction
lies in [10%, 90%], bounds inclusive, judged in integers (10 * count >= clocks and
10 * count <= 9 * clocks); at 4,096 clocks that is the counts 410..3686 (409.6 and 3686.4 are not
whole counts, so open or closed bounds give the same window there). The search keeps the code with
the most live latches, the lower code on a tie.

    python3 -m ridge.trim FILE

reads 8 lines of 128 whitespace-separated counts (lines starting with # are comments) and prints
the kept code and the live latches per code; a bad file exits non-zero with no figure.
"""
import sys

import numpy as np

CODES = 8
LATCHES = 128
CLOCKS = 4096


def check_counts(counts, clocks=CLOCKS):
    """The counts as an 8 x 128 int64 array; wrong shape, non-integers or counts outside
    0..clocks raise ValueError."""
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 1:
        raise ValueError(f"clocks must be a positive integer, got {clocks!r}")
    try:
        a = np.asarray(counts)
    except (ValueError, TypeError, OverflowError) as e:
        raise ValueError(f"counts are not an 8 x 128 array: {e}") from None
    if a.shape != (CODES, LATCHES):
        raise ValueError(f"counts must be {CODES} x {LATCHES} (code x latch), got shape {a.shape}")
    if a.dtype.kind not in "iu":
        raise ValueError(f"counts must be integers, got dtype {a.dtype}")
    a = a.astype(np.int64)
    if a.min() < 0 or a.max() > clocks:
        raise ValueError(f"counts must lie in 0..{clocks}, got {a.min()}..{a.max()}")
    return a


def live(counts, clocks=CLOCKS):
    """Live latches per code: ones-fraction in [0.1, 0.9], inclusive, in integers."""
    a = check_counts(counts, clocks)
    inside = (10 * a >= clocks) & (10 * a <= 9 * clocks)
    return tuple(int(x) for x in inside.sum(axis=1))


def trim_search(counts, clocks=CLOCKS):
    """(code, live_per_code): the code with the most live latches, the lower code on a tie."""
    per_code = live(counts, clocks)
    return per_code.index(max(per_code)), per_code


def read_counts(path):
    rows = []
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line and not line.startswith("#"):
                rows.append([int(tok) for tok in line.split()])
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ridge.trim FILE", file=sys.stderr)
        return 2
    try:
        code, per_code = trim_search(read_counts(argv[0]))
    except (OSError, ValueError) as e:
        print(f"trim: {argv[0]}: {e}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for c, k in enumerate(per_code):
        print(f"live_{c} = {k}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
