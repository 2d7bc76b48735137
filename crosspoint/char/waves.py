# ============================================================================
# waves.py : input edges, trials and measurements on waveforms
# ============================================================================

from dataclasses import dataclass

import numpy as np

from crosspoint.errors import CrosspointError

# kit thresholds (sg13g2_stdcell Liberty)
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class MeasureError(CrosspointError):
    """A measurement that the waveform does not allow."""


def ramp(slew):
    """Length of a straight rail-to-rail ramp of the given 20-80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


@dataclass(frozen=True)
class Edge:
    """An input edge: its 50% point, direction and 20-80% slew (seconds)."""

    pin: str
    time: float
    rising: bool
    slew: float

    @property
    def ramp(self):
        return ramp(self.slew)


@dataclass
class Trial:
    """A transient run from the operating point of the start levels.

    conditions are .nodeset or .ic lines of the deck that the operating
    point is found in, for a state that the start levels leave open.
    """

    start: dict
    edges: list
    loads: dict
    end: float
    name: str = ""
    largest_step: float = None
    conditions: tuple = ()


def pwl(level, edges, vdd):
    """(time, volts) points of one input: a straight ramp for each edge."""
    points = [(0.0, level * vdd)]
    for edge in sorted(edges, key=lambda edge: edge.time):
        if edge.rising == bool(level):
            raise CrosspointError(f"{edge.pin}: edge at {edge.time:.4g} s does not change its level")
        begin, finish = edge.time - edge.ramp / 2, edge.time + edge.ramp / 2
        if begin <= points[-1][0]:
            raise CrosspointError(f"{edge.pin}: edge at {edge.time:.4g} s overlaps the one before")
        points += [(begin, level * vdd), (finish, (1 - level) * vdd)]
        level = 1 - level
    return points


class Waves:
    """Node voltages and source currents of one transient; currents as delivered."""

    def __init__(self, time, volts, amperes, vdd):
        self.time, self.volts, self.amperes, self.vdd = time, volts, amperes, vdd
        self.nodes = {}
        if len(time) < 2 or not np.all(np.diff(time) >= 0):
            raise MeasureError("the transient holds no usable time axis")

    def _trace(self, pin):
        if pin not in self.volts:
            raise MeasureError(f"no waveform of {pin}")
        return self.volts[pin]

    def crossings(self, pin, share, rising, begin=0.0, end=np.inf):
        """Times at which pin crosses share of VDD in the given direction, within [begin, end]."""
        over = self._trace(pin) - share * self.vdd
        if not rising:
            over = -over
        at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
        times = self.time[at] + (self.time[at + 1] - self.time[at]) * (-over[at]) / (over[at + 1] - over[at])
        return [float(time) for time in times if begin <= time <= end]

    def last_crossing(self, pin, share, rising, begin, end):
        found = self.crossings(pin, share, rising, begin, end)
        if not found:
            raise MeasureError(f"{pin} never {'rises' if rising else 'falls'} through "
                               f"{share:.0%} of VDD between {begin * 1e9:.4g} and {end * 1e9:.4g} ns")
        return found[-1]

    def delay(self, edge, pin, rising, end, begin=None):
        """From the input's 50% point to the output's last 50% crossing in [begin, end].

        begin defaults to the input's 50% point; given earlier, a negative
        delay can be measured.
        """
        begin = edge.time if begin is None else begin
        return self.last_crossing(pin, DELAY_SHARE, rising, begin, end) - edge.time

    def slew(self, pin, rising, begin, end):
        low = self.last_crossing(pin, SLEW_LOW, rising, begin, end)
        high = self.last_crossing(pin, SLEW_HIGH, rising, begin, end)
        return abs(high - low)

    def at(self, pin, time):
        return float(np.interp(time, self.time, self._trace(pin)))

    def departure(self, pin, level, begin, end):
        """How far pin strays from the rail of level within [begin, end], as a share of VDD."""
        inside = (self.time >= begin) & (self.time <= end)
        if not inside.any():
            raise MeasureError(f"no sample of {pin} between {begin * 1e9:.4g} and {end * 1e9:.4g} ns")
        trace = self._trace(pin)[inside]
        away = (self.vdd - trace) if level else trace
        return float(away.max() / self.vdd)

    def current(self, source, time):
        if source not in self.amperes:
            raise MeasureError(f"no current of source {source}")
        return float(np.interp(time, self.time, self.amperes[source]))

    def charge(self, source, begin, end):
        """Charge delivered by source within [begin, end], less its standing current at end."""
        if source not in self.amperes:
            raise MeasureError(f"no current of source {source}")
        amperes = self.amperes[source] - self.current(source, end)
        grid = np.concatenate([[begin], self.time[(self.time > begin) & (self.time < end)], [end]])
        return float(np.trapezoid(np.interp(grid, self.time, amperes), grid))
