# ==============================================================================
# comparator.py : trimmed comparator with noise and late decisions
# ==============================================================================

import math

OVERDRIVE_1MV = 1e-3


def trip_point(parameters, code):
    """Differential input at which the comparator trips; a higher trim code raises it."""
    return parameters.trip32 + (code - 32) * parameters.trim_step


def decision_time(parameters, overdrive):
    if overdrive == 0:
        return math.inf
    return parameters.decision_1mv + parameters.regeneration * math.log(OVERDRIVE_1MV / abs(overdrive))


def seeded_noise(parameters, rng, block=4096):
    """Endless input-referred noise, one value for each evaluation."""
    while True:
        yield from (parameters.noise * rng.standard_normal(block)).tolist()


class Comparator:
    """One evaluation for each clock cycle. A decision later than the window leaves the SR latch as it was."""

    def __init__(self, parameters, noise):
        self.parameters = parameters
        self.noise = iter(noise)
        self.previous = 0
        self.evaluations = 0
        self.late = 0

    def decide(self, volts, code):
        try:
            overdrive = volts - trip_point(self.parameters, code) + next(self.noise)
        except StopIteration:
            raise RuntimeError(f"the noise sequence ran out after {self.evaluations} evaluations") from None
        self.evaluations += 1
        if decision_time(self.parameters, overdrive) > self.parameters.window:
            self.late += 1
        else:
            self.previous = int(overdrive > 0)
        return self.previous
