import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 50.0


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def source_amplitude(power_dbm):
    """Open-circuit amplitude of a 50 ohm source that delivers power_dbm into a match."""
    return 2.0 * math.sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (power_dbm / 10.0))


def bessel_i0(x):
    term = 1.0
    total = 1.0
    k = 0
    while term > 1e-17 * total:
        k += 1
        term *= (x / 2.0) ** 2 / k ** 2
        total += term
    return total


def interpolate(xs, ys, x):
    """Linear interpolation on a rising grid; a point off the grid is an error."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("a curve needs two or more points")
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:.6g} lies outside the curve, {xs[0]:.6g} to {xs[-1]:.6g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    if span <= 0:
        raise ModelError("the curve's grid does not rise")
    return ys[low] + (x - xs[low]) / span * (ys[high] - ys[low])


# DETECTOR
# The output filter holds the drain still, so the detector draws the mean of its drain current
# over the RF cycle, and its output moves as if the gate bias had stepped to the voltage at which
# the static current equals that mean. In weak inversion the step is n vt ln I0(a / n vt), the
# Bessel law. The detectors leave weak inversion at the crest of a -30 dBm swing, so the mean is
# taken over the measured static curve instead of over a pure exponential. Below the curve the
# current is carried on as an exponential with the slope of its first 10 mV, because sweeps of the
# gate below 0 V lost convergence at slow.
#
# The gate swing a is the gain from the source's open-circuit amplitude to the gate's fundamental,
# times that amplitude. The gate capacitance grows over the cycle as the crest nears moderate
# inversion, and it retunes the branch match, so the gain moves with power, by a different amount
# at each corner. The gain is therefore a table against power, read linearly in dBm. Below the
# table's lowest power the gain holds at its value there, since it moves by under 1% from there
# down to -60 dBm; a power above the table is an error.
CYCLE_POINTS = 64
TAIL_V = 0.01


def subthreshold_step(swing_v, slope_n, vt):
    return slope_n * vt * math.log(bessel_i0(swing_v / (slope_n * vt)))


class Detector:
    def __init__(self, gate_v, output_v, current_a, bias_v, swing_dbm, swing_gain):
        if len(swing_dbm) != len(swing_gain) or len(swing_dbm) < 2:
            raise ModelError("the swing gain needs two or more powers, each with its gain")
        if any(later <= earlier for earlier, later in zip(swing_dbm, swing_dbm[1:])):
            raise ModelError("the swing gain's powers do not rise")
        if any(gain <= 0 for gain in swing_gain):
            raise ModelError("the swing gain must be positive")
        if current_a[0] <= 0 or any(later <= earlier
                                    for earlier, later in zip(current_a, current_a[1:])):
            raise ModelError("the static current does not rise from above zero")
        self.gate_v = list(gate_v)
        self.output_v = list(output_v)
        self.current_a = list(current_a)
        self.bias_v = bias_v
        self.swing_dbm = list(swing_dbm)
        self.swing_gain = list(swing_gain)

    def gain(self, power_dbm):
        if power_dbm < self.swing_dbm[0]:
            return self.swing_gain[0]
        return interpolate(self.swing_dbm, self.swing_gain, power_dbm)

    def gate_swing(self, power_dbm):
        return self.gain(power_dbm) * source_amplitude(power_dbm)

    def current(self, gate_v):
        start = self.gate_v[0]
        if gate_v >= start:
            return interpolate(self.gate_v, self.current_a, gate_v)
        first = self.current_a[0]
        slope = math.log(interpolate(self.gate_v, self.current_a, start + TAIL_V) / first) / TAIL_V
        return first * math.exp(slope * (gate_v - start))

    def gate_step(self, power_dbm):
        swing = self.gate_swing(power_dbm)
        mean = sum(self.current(self.bias_v + swing * math.cos(2 * math.pi * k / CYCLE_POINTS))
                   for k in range(CYCLE_POINTS)) / CYCLE_POINTS
        return interpolate(self.current_a, self.gate_v, mean) - self.bias_v

    def output_drop(self, power_dbm):
        if power_dbm is None:
            return 0.0
        rest = interpolate(self.gate_v, self.output_v, self.bias_v)
        driven = interpolate(self.gate_v, self.output_v, self.bias_v + self.gate_step(power_dbm))
        return rest - driven

    def difference(self, power_a_dbm, power_b_dbm=None):
        """vd = v(OUTB) - v(OUTA), which rises with power on A."""
        return self.output_drop(power_a_dbm) - self.output_drop(power_b_dbm)


# DECISION
# The subtractor and comparator act as a trip on vd with hysteresis. The falling trip and the
# hysteresis come from the trip bench, so the rising trip is their sum.
class Decision:
    def __init__(self, fall_v, hysteresis_v):
        if hysteresis_v <= 0:
            raise ModelError("the hysteresis must be positive")
        self.fall_v = fall_v
        self.hysteresis_v = hysteresis_v

    @property
    def rise_v(self):
        return self.fall_v + self.hysteresis_v

    def sets(self, difference_v):
        return difference_v > self.rise_v

    def clears(self, difference_v):
        return difference_v < self.fall_v


def solve_power(function, target, low_dbm=-60.0, high_dbm=-20.0, steps=50):
    """Branch power at which a rising function of power reaches target, by bisection. The model's
    searches end at the top of the detector's swing table."""
    if function(low_dbm) >= target:
        return low_dbm
    if function(high_dbm) < target:
        raise ModelError(f"no power up to {high_dbm} dBm reaches {target:.4g}")
    for _ in range(steps):
        middle = 0.5 * (low_dbm + high_dbm)
        if function(middle) >= target:
            high_dbm = middle
        else:
            low_dbm = middle
    return high_dbm


def wake_threshold(detector, decision):
    """One branch: the power on A at which WAKE sets."""
    return solve_power(lambda power: detector.difference(power), decision.rise_v,
                       high_dbm=detector.swing_dbm[-1])


def sensitivity(detector, decision, imbalance_db):
    """The stronger branch's power at which WAKE sets when the weaker one is imbalance_db lower."""
    if imbalance_db <= 0:
        raise ModelError("with no imbalance no power decides")
    return solve_power(lambda power: detector.difference(power, power - imbalance_db),
                       decision.rise_v, high_dbm=detector.swing_dbm[-1])


# THRESHOLD ERROR
# Each random source moves the rising trip by its sigma, and its share is the change of the
# wake threshold in dB that this step causes on its own. The hysteresis share is the step from
# the centre of the two trips up to the rising trip.
def threshold_split(detector, decision, sigmas_v):
    def threshold(trip_v):
        return solve_power(lambda power: detector.difference(power), trip_v,
                           high_dbm=detector.swing_dbm[-1])

    nominal = threshold(decision.rise_v)
    split = {"hysteresis": nominal - threshold(decision.rise_v - decision.hysteresis_v / 2)}
    for name, sigma_v in sigmas_v.items():
        if sigma_v < 0:
            raise ModelError(f"sigma of {name} is negative")
        split[name] = threshold(decision.rise_v + sigma_v) - nominal
    return nominal, split


def agreement_pct(model_v, transistor_v):
    if transistor_v == 0:
        raise ModelError("the transistor figure is zero")
    return abs(model_v - transistor_v) / abs(transistor_v) * 100.0
