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


def input_noise(sampled, hold_output, stage_gain=2.0):
    """Total input-referred noise of one sample, in Vrms."""
    return math.sqrt(sampled + hold_output / stage_gain ** 2)


# ---------------------------------------------------------------------------
# Loop dynamics
# ---------------------------------------------------------------------------

def slew_rate(tail, branch, load):
    """Slew rate per side of the differential output of a folded cascode.

    The side whose input device takes the whole tail pushes at most the branch current, and the other side
    pulls half the tail, so the difference slews on the mean of the two.
    """
    return (min(tail / 2, branch) + tail / 2) / 2 / load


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
