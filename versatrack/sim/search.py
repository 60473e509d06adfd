"""The searches for the boundary between failing and passing of a monotone test (python3 stdlib
only): the characterizer's constraint and minimum pulse width points (versatrack/char/vchar.py)
and the flip-flop bench's setup and hold (versatrack/char/ffbench.py).  f(x) > 0 fails (or inf:
nothing to measure), f(x) <= 0 passes, failing below the boundary and passing from it on.

  grid_search(f, guess, ...)           the lowest passing point of an integer grid, whatever
                                       the guess (straight-line steps rounded to the grid)
  illinois(f, lo, flo, hi, fhi, res)   a bracket shrunk to at most res by Illinois false
                                       position, returned as (lo, hi)"""
import math


def illinois(f, lo, flo, hi, fhi, res):
    """The bracket [lo (f > 0, or inf), hi (f <= 0)] shrunk to at most `res`: Illinois false
    position while both ends are finite, halving otherwise and whenever two steps did not
    halve the bracket.  Returns the final (lo, hi)."""
    kept, widths = 0, [hi - lo]
    while hi - lo > res * 1.0001:
        slow = len(widths) > 2 and widths[-1] > widths[-3] / 2
        if slow or math.isinf(flo) or flo == fhi:
            mid = (lo + hi) / 2
        else:
            mid = hi - fhi * (hi - lo) / (fhi - flo)
            mid = min(max(mid, lo + res / 2), hi - res / 2)
        fm = f(mid)
        if fm <= 0:
            hi, fhi = mid, fm
            if kept == 1 and not math.isinf(flo):
                flo /= 2
            kept = 1
        else:
            lo, flo = mid, fm
            if kept == -1:
                fhi /= 2
            kept = -1
        widths.append(hi - lo)
    return lo, hi


GRID_LO, GRID_HI, GRID_N = -1.5e-9, 2.5e-9, 2 ** 11     # s: the constraint searches' grid


def grid_search(f, guess, kind="", pin="", lo_=GRID_LO, hi_=GRID_HI, n_=GRID_N):
    """The lowest point of the grid GRID_LO + k (GRID_HI - GRID_LO) / GRID_N, k = 0..GRID_N,
    at which f (monotone: fails below a point, passes from it on) passes (f <= 0), s.
    The result depends on f alone, not on the guess or the path: the search ends on a
    bracket of one grid step, a failing k and a passing k + 1.  From the grid point
    nearest the guess: one step down if it passes, one up if it fails (a guess from the
    same point's last result ends there: three runs with the reference), else steps
    widened 4x until the bracket holds; inside it straight-line steps on the finite
    values, rounded to the grid, and halving while an end is infinite or two steps did
    not halve the bracket.  GRID_LO passing is returned as is (a table value at the end
    of the range is flagged by versatrack/checks/libcheck.py); GRID_HI failing is an error."""
    step = (hi_ - lo_) / n_
    vals = {}

    def at(k):
        if k not in vals:
            vals[k] = f(lo_ + k * step)
        return vals[k]
    k0 = min(max(int(round((guess - lo_) / step)), 0), n_)
    if at(k0) <= 0:
        hi, d = k0, 1
        while True:
            lo = max(hi - d, 0)
            if at(lo) > 0:
                break
            hi = lo
            if hi == 0:
                return lo_
            d *= 4
    else:
        lo, d = k0, 1
        while True:
            hi = min(lo + d, n_)
            if at(hi) <= 0:
                break
            lo = hi
            if lo == n_:
                raise RuntimeError("%s %s: nothing passes below %g ns" % (kind, pin, hi_ * 1e9))
            d *= 4
    widths = [hi - lo]
    while hi - lo > 1:
        slow = len(widths) > 2 and widths[-1] > widths[-3] / 2
        flo, fhi = vals[lo], vals[hi]
        if slow or math.isinf(flo) or flo == fhi:
            mid = (lo + hi) // 2
        else:
            mid = int(round(hi - fhi * (hi - lo) / (fhi - flo)))
            mid = min(max(mid, lo + 1), hi - 1)
        if at(mid) <= 0:
            hi = mid
        else:
            lo = mid
        widths.append(hi - lo)
    return lo_ + hi * step
