# ============================================================================
# waveforms.py : reading second-simulation waveforms in the tests
# ============================================================================


def last_crossing(times, volts, rising, after, level):
    """Time of the last crossing of level in the given sense at or after after, None if there is none."""
    found = None
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t1 < after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return found
