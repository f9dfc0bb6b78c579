# ==========================================================================================
# bandsearch.py : the RTL's band search on measured ring frequencies
# ==========================================================================================

import math
import numbers
from collections.abc import Mapping

from ringclock.measure import MeasurementError

# ------------------------------------------------------------------------------------------
# Search parameters of the RTL
# ------------------------------------------------------------------------------------------

FREF   = 250e6
WINDOW = 32
BANDS  = 16


class SearchError(MeasurementError):
    pass


# ------------------------------------------------------------------------------------------
# Counts and search
# ------------------------------------------------------------------------------------------

def window_count(frequency, ratio, window=WINDOW, fref=FREF):
    """Whole feedback cycles in one window of a ring at frequency: the floor of the count.

    A window reads the floor or one more, by the phase at which it opens. The floor is taken
    at every band, so that a fixed rule picks the band.
    """
    if (isinstance(frequency, bool) or not isinstance(frequency, numbers.Real)
            or not math.isfinite(frequency) or frequency <= 0):
        raise SearchError(f"no window count for a ring frequency of {frequency!r}")
    return math.floor(window * frequency / (ratio * fref))


def rtl_search(counts, window=WINDOW):
    """The band that the RTL's search keeps, and each (band, count) in the order counted.

    counts maps a band, or is called with it, to one window's count at the preset. The
    search bisects on L from band 8, a count of at least W marking a band as fast, then
    counts the neighbour on the far side of the last trial. The pair must bracket W within
    one count, and the band nearer W is kept, the faster one on a tie.
    """
    lookup = counts.get if isinstance(counts, Mapping) else counts
    trials = []

    def count(band):
        value = lookup(band)
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
            raise SearchError(f"band {band}: {value!r} is not a window count")
        trials.append((band, int(value)))
        return int(value)

    # bisection, most significant bit first
    trial, bit = BANDS // 2, BANDS.bit_length() - 2
    while bit > 0:
        fast = count(trial) >= window
        trial = (trial & ~(1 << bit)) | (int(fast) << bit) | (1 << (bit - 1))
        bit -= 1
    last = count(trial)
    fast = last >= window
    if fast and trial == BANDS - 1:
        if last <= window + 1:
            return trial, trials
        raise SearchError(f"the slowest band counts {last}, above W + 1: the RTL fails")

    # the neighbour, and the band nearer W
    neighbour = trial + 1 if fast else trial - 1
    (quick, quick_count), (slow, slow_count) = sorted([(trial, last),
                                                       (neighbour, count(neighbour))])
    if not (quick_count >= window - 1 and slow_count <= window + 1):
        raise SearchError(f"bands {quick} and {slow} count {quick_count} and {slow_count}, "
                          f"which do not bracket {window}: the RTL fails")
    keep = quick if abs(quick_count - window) <= abs(slow_count - window) else slow
    return keep, trials
