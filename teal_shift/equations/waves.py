"""Node waveforms of the delay and energy models, integrated one stage at a time.

A stage is one to five nodes whose capacitances carry the currents of the card's all-region model, with
the gates of its devices driven by the waves of earlier stages. scipy's LSODA integrates a stage from a
first step of 1 ps until an event ends it, such as a node reaching its level, or until the end of its
time span. The solver's dense output is then sampled finely enough for later stages and the energy sums
to read it by linear interpolation.
"""

import bisect
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

# Left to choose its first step, a stiff solver probes 1 us ahead and asks the card for nodes at tens of
# volts (review finding B12), so every stage starts at 1 ps.
FIRST_STEP = 1e-12
RELATIVE = 1e-3
# absolute tolerance of a node, in V
ABSOLUTE = 1e-5
# evaluations of a stage's currents allowed before the stage is called failed
EVALUATIONS = 20000
# voltage that a node may move between two samples of its wave, in V
SAMPLE_VOLTAGE = 0.004
# events of a level after a given time weigh 1 ns of waiting like 1 V of swing
TIME_WEIGHT = 1e9


@dataclass
class Wave:
    times: list
    values: list

    def at(self, time):
        if time <= self.times[0]:
            return self.values[0]
        if time >= self.times[-1]:
            return self.values[-1]
        index = bisect.bisect_right(self.times, time) - 1
        share = (time - self.times[index]) / (self.times[index + 1] - self.times[index])
        return self.values[index] + share * (self.values[index + 1] - self.values[index])

    def when(self, level, rising):
        """First time the wave crosses `level` in the direction given, or None."""
        values = np.asarray(self.values)
        before, after = values[:-1], values[1:]
        crossed = (before < level) & (level <= after) if rising else (before > level) & (level >= after)
        found = np.flatnonzero(crossed)
        if not found.size:
            return None
        index = found[0] + 1
        share = (level - values[index - 1]) / (values[index] - values[index - 1])
        return self.times[index - 1] + share * (self.times[index] - self.times[index - 1])


def reaching(node, level, rising, after=None):
    """An event that ends a stage once `node` has risen (or fallen) to `level`, and with `after`, once that
    time has also passed."""
    sign = 1.0 if rising else -1.0

    def event(time, values):
        gap = sign * (values[node] - level)
        if after is not None:
            gap = min(gap, TIME_WEIGHT * (time - after))
        return gap

    event.terminal = True
    event.direction = 1.0
    event.node, event.level, event.sign = node, level, sign
    return event


class Exhausted(Exception):
    pass


def integrate(capacitances, currents, start_values, until, events=(), name="stage"):
    """Integrate C dV/dt = currents(t, V) from time 0 and `start_values` until an event of `events`
    or the time `until`. `capacitances` is the nodal capacitance matrix, or a list of the capacitances of
    nodes that don't couple.

    Returns one Wave per node, up to and including the event. A stage that needs more than EVALUATIONS
    evaluations of its currents, or that the solver gives up on, fails with a message that names it."""
    size = len(capacitances)
    matrix = np.array(capacitances, dtype=float) if isinstance(capacitances[0], (list, tuple)) else np.diag(capacitances)
    inverse = np.linalg.inv(matrix)
    start = np.array(start_values, dtype=float)
    # an event already met at the start ends the stage there
    if any(event(0.0, start) >= 0 for event in events):
        return [Wave([0.0], [value]) for value in start.tolist()]
    count = [0]

    def slopes(time, values):
        count[0] += 1
        if count[0] > EVALUATIONS:
            raise Exhausted
        flows = np.array(currents(time, values.tolist()))
        if not np.isfinite(flows).all():
            raise ArithmeticError(f"{name}: the currents are not finite at {time:.4g} s")
        return inverse @ flows

    try:
        solution = solve_ivp(slopes, (0.0, until), start, method="LSODA",
                             first_step=FIRST_STEP, rtol=RELATIVE, atol=ABSOLUTE, events=list(events) or None,
                             dense_output=True)
    except Exhausted:
        raise ArithmeticError(f"{name}: no event within {EVALUATIONS} evaluations of its currents") from None
    if solution.status < 0:
        raise ArithmeticError(f"{name}: {solution.message}")
    found = sample(solution, size)
    # The solver places an event to within rounding, so a node can end a hair short of the level that
    # ended its stage. It is put on the level, which the tests of later stages compare against.
    for event, times in zip(events, solution.t_events or ()):
        if times.size:
            wave = found[event.node]
            if event.sign * (wave.values[-1] - event.level) < 0:
                wave.values[-1] = event.level
    return found


def sample(solution, size):
    """Waves from the solver's steps, with as many points between two steps as keep every node within
    SAMPLE_VOLTAGE of a straight line between samples."""
    times, values = solution.t, solution.y
    moved = np.max(np.abs(np.diff(values, axis=1)), axis=0) if times.size > 1 else np.zeros(0)
    parts = np.maximum(np.ceil(moved / SAMPLE_VOLTAGE), 1).astype(int)
    starts, spans = times[:-1], np.diff(times)
    inner = np.concatenate([starts[k] + spans[k] * np.arange(1, parts[k]) / parts[k] for k in range(parts.size)]
                           + [np.zeros(0)])
    if inner.size:
        filled = np.concatenate([times, inner])
        order = np.argsort(filled, kind="stable")
        grid = filled[order]
        table = np.concatenate([values, solution.sol(inner)], axis=1)[:, order]
    else:
        grid, table = times, values
    return [Wave(grid.tolist(), table[k].tolist()) for k in range(size)]
