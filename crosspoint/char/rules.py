# ============================================================================
# rules.py : constraint trial rule, bisection and side-state pick
# ============================================================================
#
# A setup or pulse-width trial passes only when the value is captured and
# every switching output's delay is within PUSHOUT of its delay with early,
# stable data. A trial that passes by the final level alone would converge on
# the metastable edge, where the output delay grows without bound. In a hold
# trial the output must not move, so the same bound applies to how far the
# output strays from its held rail, as a share of the swing.

from crosspoint.errors import CrosspointError

PUSHOUT = 0.10
STEPS = 6
WIDENINGS = 12


def pushout_passes(captured, delays, early):
    """Captured, and each output's delay at most (1 + PUSHOUT) times its early-data delay."""
    if not captured:
        return False
    if not early:
        raise CrosspointError("no early-data delay to compare with")
    for pin, reference in early.items():
        if reference <= 0:
            raise CrosspointError(f"early-data delay of {pin} is {reference:.4g} s, not positive")
        found = delays.get(pin)
        if found is None or found > reference * (1 + PUSHOUT):
            return False
    return True


def hold_passes(kept, departure):
    """Kept, and the output's largest departure from its rail at most PUSHOUT of the swing."""
    return bool(kept) and departure <= PUSHOUT


def search(trial, start, width, steps=STEPS, widenings=WIDENINGS):
    """Least passing value of a trial that passes above some boundary.

    The bracket is [start - width, start] or [start, start + width], widened
    by width while it does not hold the boundary, then halved steps times.
    Returns (the passing end, number of trials).
    """
    if width <= 0:
        raise CrosspointError(f"search width {width:.4g} is not positive")
    count = 1
    if trial(start):
        high, low = start, start - width
        while trial(low):
            count += 1
            high, low = low, low - width
            if count > widenings:
                raise CrosspointError(f"every trial passes down to {low:.4g} s")
        count += 1
    else:
        low, high = start, start + width
        while not trial(high):
            count += 1
            low, high = high, high + width
            if count > widenings:
                raise CrosspointError(f"no trial passes up to {high:.4g} s")
        count += 1
    for _ in range(steps):
        middle = (low + high) / 2
        count += 1
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, count


def slowest(delays):
    """The state of greatest delay from {state: delay}; the first listed wins a tie."""
    if not delays:
        raise CrosspointError("no side state to choose from")
    best = None
    for state, delay in delays.items():
        if delay is None:
            raise CrosspointError(f"side state {state} has no delay")
        if best is None or delay > delays[best]:
            best = state
    return best


def greatest(values):
    """The greatest of {name: value}, with its name; the first listed wins a tie."""
    if not values:
        raise CrosspointError("no value to choose from")
    name = slowest(values)
    return name, values[name]


def pin_capacitance(states):
    """Liberty capacitances of an input from {state: {"rise": farads or None, "fall": ...}}.

    Each direction takes the greatest over the states, so the load in the
    state where the pin switches the output is never under-read; its range
    runs from the least to the greatest, and capacitance is the greater of
    the two directions. Each pick keeps the state that gave it.
    """
    found = {"states": states}
    for kind in ("rise", "fall"):
        values = {state: edges.get(kind) for state, edges in states.items() if edges.get(kind) is not None}
        if not values:
            raise CrosspointError(f"no {kind} capacitance in any state")
        wrong = [state for state, value in values.items() if not value > 0]
        if wrong:
            raise CrosspointError(f"{kind} capacitance of state {wrong[0]} is {values[wrong[0]]:.4g} F, not positive")
        state, value = greatest(values)
        found[f"{kind}_capacitance"] = value
        found[f"{kind}_capacitance_range"] = [min(values.values()), value]
        found[f"{kind}_state"] = state
    found["capacitance"] = max(found["rise_capacitance"], found["fall_capacitance"])
    return found
