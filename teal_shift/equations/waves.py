"""Node waveforms of the delay and energy models, integrated one stage at a time.

A stage is one to three nodes whose capacitances carry the currents of the card's all-region model, with
the gates of its devices driven by the waveforms of earlier stages. The nodes are integrated by backward
Euler with Newton steps, and the time step grows or shrinks with the voltage moved per step.
"""

import bisect
from dataclasses import dataclass

# voltage moved per step that the step size aims at, in V
STEP_VOLTAGE = 0.004
# steps allowed per stage before the integration is called failed
MAX_STEPS = 20000
NEWTON_STEPS = 30
DELTA = 1e-6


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
        for index in range(1, len(self.times)):
            before, after = self.values[index - 1], self.values[index]
            if (rising and before < level <= after) or (not rising and before > level >= after):
                share = (level - before) / (after - before)
                return self.times[index - 1] + share * (self.times[index] - self.times[index - 1])
        return None


def integrate(capacitances, currents, start_time, start_values, done, until=None, first_step=1e-12, name="stage"):
    """Integrate C dV/dt = currents(t, V) from (start_time, start_values) until done(t, V) holds, or until
    the time `until` if one is given. `capacitances` is the nodal capacitance matrix, or a list of the
    capacitances of nodes that don't couple.

    Returns one Wave per node, up to and including the first point where `done` holds. A stage that needs
    more than MAX_STEPS steps, or whose Newton steps do not settle, fails."""
    size = len(capacitances)
    if not isinstance(capacitances[0], (list, tuple)):
        capacitances = [[capacitances[j] if j == k else 0.0 for k in range(size)] for j in range(size)]
    times, columns = [start_time], [[value] for value in start_values]
    time, values, step = start_time, list(start_values), first_step
    for _ in range(MAX_STEPS):
        following = newton(capacitances, currents, time + step, values, step, name)
        moved = max(abs(following[k] - values[k]) for k in range(size)) if following else None
        if following is None or moved > 2 * STEP_VOLTAGE:
            step /= 2
            if step < 1e-16:
                raise ArithmeticError(f"{name}: the time step fell below 0.1 fs at {time:.4g} s")
            continue
        time, values = time + step, following
        times.append(time)
        for k in range(size):
            columns[k].append(values[k])
        if done(time, values) or (until is not None and time >= until):
            return [Wave(times, column) for column in columns]
        if moved < STEP_VOLTAGE / 2:
            step *= 1.5
    raise ArithmeticError(f"{name}: the integration did not finish in {MAX_STEPS} steps")


def newton(capacitances, currents, time, previous, step, name):
    """The backward-Euler values at `time`, C (V - previous) / step = I(time, V), or None if they don't settle."""
    size = len(capacitances)
    values = list(previous)
    for _ in range(NEWTON_STEPS):
        flows = currents(time, values)
        residual = [sum(capacitances[j][k] * (values[k] - previous[k]) for k in range(size)) / step - flows[j]
                    for j in range(size)]
        matrix = []
        for k in range(size):
            raised = list(values)
            raised[k] += DELTA
            changed = currents(time, raised)
            matrix.append([(changed[j] - flows[j]) / DELTA for j in range(size)])
        # rows of the Jacobian: d residual_j / d V_k
        jacobian = [[capacitances[j][k] / step - matrix[k][j] for k in range(size)] for j in range(size)]
        change = solve(jacobian, residual)
        values = [values[k] - max(min(change[k], 0.05), -0.05) for k in range(size)]
        if max(abs(value) for value in change) < 1e-9:
            return values
    return None


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if rows[column][column] == 0:
            raise ArithmeticError("singular Jacobian")
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result
