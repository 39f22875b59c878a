# ---------------------------------------------------------------------------
# residue.py  Residue error, noise and settling of the flip-over stage
# ---------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


# ---------------------------------------------------------------------------
# Feedback and gain error
# ---------------------------------------------------------------------------

def feedback_factor(cs, cf, cp):
    """β of the hold phase: Cf in feedback, Cs driven from the DAC, Cp on the summing node."""
    return cf / (cs + cf + cp)


def static_error(gain, beta):
    """Relative residue error of a finite OTA gain, 1/(A·β)."""
    return 1.0 / (gain * beta)


def mismatch_sigma(sigma_unit_cap):
    """σ(δC) with δC = (Cs − Cf)/Cf, both capacitors of one matched size."""
    return math.sqrt(2.0) * sigma_unit_cap


# ---------------------------------------------------------------------------
# Noise, differential and referred to the stage input
# ---------------------------------------------------------------------------

def sampled_noise(cs, cf, cp, celsius):
    """kT/C of phase 1 sampled on both summing nodes: 2kT·(Cs + Cf + Cp)/(Cs + Cf)², in V²."""
    return 2.0 * BOLTZMANN * kelvin(celsius) * (cs + cf + cp) / (cs + cf) ** 2


def hold_noise(density, unity, beta):
    """Output noise of the hold phase, in V².

    density is the differential input-referred noise of the OTA in V²/Hz, unity the loop's unity-gain
    frequency in rad/s. A first-order closed loop has a noise bandwidth of unity/4 in Hz, and the
    noise gain is 1/β.
    """
    return density / beta ** 2 * unity / 4.0


def switch_noise(resistances, gains, unity, celsius):
    """Output noise of the hold-phase switches, in V², each 4kT·Ron through its gain to the output, both halves."""
    four_kt = 4.0 * BOLTZMANN * kelvin(celsius)
    return 2.0 * sum(four_kt * r * g ** 2 for r, g in zip(resistances, gains)) * unity / 4.0


def flicker_power(density, exponent, low, high):
    """∫ density·f^−exponent df from low to high, density at 1 Hz, in the density's unit times Hz."""
    if abs(exponent - 1.0) < 1e-9:
        return density * math.log(high / low)
    return density * (high ** (1.0 - exponent) - low ** (1.0 - exponent)) / (1.0 - exponent)


def input_noise(sampled, hold_output, stage_gain=2.0):
    """Total input-referred noise of one sample, in Vrms."""
    return math.sqrt(sampled + hold_output / stage_gain ** 2)


# ---------------------------------------------------------------------------
# Loop dynamics
# ---------------------------------------------------------------------------

def crossover(unity, poles):
    """(crossover in rad/s, phase margin in degrees) of ω_u/s·Π 1/(1 + s/p)."""
    def magnitude(omega):
        return unity / omega / math.prod(math.hypot(1.0, omega / pole) for pole in poles)

    low, high = unity * 1e-3, unity * 10.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1.0 else (low, middle)
    omega = math.sqrt(low * high)
    margin = 90.0 - sum(math.degrees(math.atan(omega / pole)) for pole in poles)
    return omega, margin


def equivalent_pole(unity, margin):
    """The second pole that gives a two-pole loop with unity-gain frequency ω_u the same phase margin."""
    ratio = math.tan(math.radians(margin))          # p2/ω_c of the two-pole loop
    # |L(jω_c)| = 1 with p2 = ratio·ω_c gives ω_c = ω_u/√(1 + 1/ratio²)
    return ratio * unity / math.sqrt(1.0 + 1.0 / ratio ** 2)


def step_error(unity, pole, time):
    """Relative error of the closed-loop step response of ω_u/(s(1 + s/p)) at time, or of ω_u/s where pole is None.

    The underdamped case takes the envelope of the ringing, so the figure never dips at a zero crossing.
    """
    if pole is None:
        return math.exp(-unity * time)
    natural = math.sqrt(unity * pole)
    damping = 0.5 * math.sqrt(pole / unity)
    if damping < 1.0 - 1e-9:
        return math.exp(-damping * natural * time) / math.sqrt(1.0 - damping ** 2)
    if damping <= 1.0 + 1e-9:
        return (1.0 + natural * time) * math.exp(-natural * time)
    root = math.sqrt(damping ** 2 - 1.0)
    fast, slow = -natural * (damping + root), -natural * (damping - root)
    return abs((fast * math.exp(slow * time) - slow * math.exp(fast * time)) / (fast - slow))


def slew_rate(tail, branch, load):
    """Slew rate per side of the differential output of a folded cascode.

    The side whose input device takes the whole tail pushes at most the branch current, and the other side
    pulls half the tail, so the difference slews on the mean of the two.
    """
    return (min(tail / 2, branch) + tail / 2) / 2 / load


def settling_error(step, slew_rate, unity, pole, window):
    """(relative dynamic error at the end of the window, slewing time) of a step per side.

    Slewing lasts until the remaining step is small enough for the linear loop, step·ω_u below
    the slew rate, and the linear response settles for the rest of the window.
    """
    linear = slew_rate / unity
    slewing = max(0.0, (step - linear) / slew_rate)
    if slewing >= window:
        return 1.0, slewing
    remaining = min(step, linear)
    return remaining / step * step_error(unity, pole, window - slewing), slewing


def settling_time(step, slew_rate, unity, pole, accuracy):
    """Time for a step per side to settle within accuracy (relative), slewing included."""
    linear = slew_rate / unity
    slewing = max(0.0, (step - linear) / slew_rate)
    remaining = min(step, linear)
    wanted = accuracy * step / remaining
    if wanted >= 1.0:
        return slewing
    if pole is None:
        return slewing + math.log(1.0 / wanted) / unity
    natural = math.sqrt(unity * pole)
    damping = 0.5 * math.sqrt(pole / unity)
    if damping < 1.0 - 1e-9:
        return slewing + math.log(1.0 / (wanted * math.sqrt(1.0 - damping ** 2))) / (damping * natural)
    low, high = 0.0, 1.0 / natural
    while step_error(unity, pole, high) > wanted:
        low, high = high, 2.0 * high
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if step_error(unity, pole, middle) > wanted else (low, middle)
    return slewing + high


def loop_settling(step, slew_rate, crossover, unity, margin, window, accuracy):
    """(error at the window, time to accuracy, slewing time) of the slower of two loop models.

    The first is the one-pole loop at the crossover. The second is the two-pole loop of unity-gain
    frequency ω_u that has the predicted phase margin. A two-pole loop with a high margin settles
    faster than one pole at its crossover, so the one-pole figure is the floor: a pessimistic margin
    must never turn into an optimistic settling time.
    """
    if margin >= 90.0:
        pole = None
    else:
        pole = equivalent_pole(unity, margin) if margin > 0 else unity * 1e-3
    one_error, one_slewing = settling_error(step, slew_rate, crossover, None, window)
    two_error, two_slewing = settling_error(step, slew_rate, unity, pole, window)
    one_time = settling_time(step, slew_rate, crossover, None, accuracy)
    two_time = settling_time(step, slew_rate, unity, pole, accuracy)
    slewing = one_slewing if one_time >= two_time else two_slewing
    return max(one_error, two_error), max(one_time, two_time), slewing


def network_settling(step, slew_rate, crossover, times, error, window, accuracy):
    """(error at the window, time to accuracy, slewing time) of a step per side that slews and then follows
    a loop's own step response, given as its relative error on a grid of times from zero.

    Slewing ends where the loop at its crossover asks for less than the slew rate. The error is the largest
    that the response still reaches at or after each time, so that a ringing response is not read at a zero
    crossing.
    """
    linear = slew_rate / crossover
    slewing = max(0.0, (step - linear) / slew_rate)
    remaining = min(step, linear)
    envelope = np.maximum.accumulate(np.abs(error)[::-1])[::-1]
    scale = remaining / step
    found = 1.0 if slewing >= window else scale * float(np.interp(window - slewing, times, envelope))
    wanted = accuracy / scale
    settled = np.nonzero(envelope <= wanted)[0]
    if not settled.size:
        return found, slewing + float(times[-1]), slewing
    index = int(settled[0])
    time = float(times[index])
    if index > 0 and envelope[index] > 0:
        # between grid points the envelope falls exponentially
        before, after = math.log(envelope[index - 1]), math.log(envelope[index])
        time -= (times[index] - times[index - 1]) * (math.log(wanted) - after) / (before - after)
    return found, slewing + time, slewing
