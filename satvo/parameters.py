# ==============================================================================
# parameters.py : converter figures that the model takes from block runs
# ==============================================================================

from dataclasses import dataclass

UNITS = 512                    # capacitor units on each side, dummy included


@dataclass(frozen=True)
class Parameters:
    """One corner's converter, as the block simulations found it. Volts, seconds, farads, ohms, kelvin."""

    vref:           float                # reference at the DAC
    temperature:    float                # kelvin, for kT/C
    weights:        tuple                # units of the switched capacitor of bits 0 to 8, one side
    unit_cap:       float                # one capacitor unit at the corner
    alpha:          float                # array share of the top-plate capacitance
    switch_ron:     tuple                # (input volts, ohms) of the sampling switch, rising input
    trip32:         float                # comparator trip point at trim code 32, positive when TOPP must lead
    trim_step:      float                # trip point rise for each trim code
    noise:          float                # input-referred comparator noise, rms
    decision_1mv:   float                # clock edge to decision at 1 mV overdrive
    regeneration:   float                # latch time constant, from the decision times at 1 mV and 0.25 mV
    window:         float = 3.125e-9 - 0.3e-9   # evaluation half cycle less the capture setup
    sample_time:    float = 5 * 6.25e-9  # tracking time of the sampling switches

    def __post_init__(self):
        if len(self.weights) != 9:
            raise ValueError(f"the DAC has 9 switched capacitors, not {len(self.weights)}")
        if not 0 < self.alpha <= 1:
            raise ValueError(f"alpha {self.alpha} lies outside (0, 1]")
        if self.trim_step <= 0 or self.noise < 0 or self.unit_cap <= 0 or self.regeneration <= 0:
            raise ValueError("trim step, unit capacitance and regeneration must be positive, noise not negative")
        if not self.switch_ron:
            raise ValueError("the sampling switch has no resistance table")
