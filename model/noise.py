"""Phase noise budget"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from model import loop

BOLTZMANN = 1.380649e-23

# Integration band of the specification's jitter row
LOW_HZ = 1e4
HIGH_HZ = 20e6
OFFSET_POINTS = 400

# Phase grid on which sensitivities and bias points meet
PHASE_POINTS = 360


def offsets(points=OFFSET_POINTS):
    """Offset frequencies, log spaced over the integration band."""
    return numpy.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), points)


def decibels(values):
    """10 log10 of a phase noise density, dBc/Hz."""
    return 10 * numpy.log10(numpy.asarray(values, dtype=float))


# Ring

def periodic(phases, values, grid):
    """Values given at phases in cycles, linearly interpolated onto grid, wrapping at one cycle."""
    phases = numpy.asarray(phases, dtype=float) % 1.0
    values = numpy.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or values.shape[0] != phases.size:
        raise ValueError("a periodic function needs at least two phases and one value at each")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a periodic function holds a value that is not finite")
    order = numpy.argsort(phases)
    if values.ndim == 1:
        return numpy.interp(grid, phases[order], values[order], period=1.0)
    return numpy.stack([numpy.interp(grid, phases[order], column, period=1.0) for column in values[order].T], axis=1)


def isf_figures(phases, sensitivity, charge_swing, frequency):
    """rms and mean of the dimensionless ISF, Gamma = h q_max 2 pi f0, from h in s/C."""
    grid = numpy.arange(PHASE_POINTS) / PHASE_POINTS
    gamma = periodic(phases, sensitivity, grid) * charge_swing * 2 * math.pi * frequency
    return float(numpy.sqrt(numpy.mean(gamma ** 2))), float(numpy.mean(gamma))


def ring_node_density(isf_phases, isf, noise_phases, white, flicker):
    """Timing-rate density S_y(f), per hertz, that one node's device noise gives.

    isf is the timing shift per unit charge h(x) in s/C at isf_phases. white is the
    white current density B(x) at each of the node's noise_phases in A^2/Hz, and flicker
    is F_d(x, f) of each device d, one array a device with one row a bias point. White
    noise at every harmonic of the cycle folds in through the mean of h^2 B, and each
    device's flicker only from baseband through the mean of h sqrt(F_d), the Hajimiri and
    Lee effective ISF with its rms and its mean. Devices flicker independently, so their
    parts add in power.
    """
    grid = numpy.arange(PHASE_POINTS) / PHASE_POINTS
    h = periodic(isf_phases, isf, grid)
    white_part = numpy.mean(h ** 2 * periodic(noise_phases, white, grid))
    flicker_part = 0.0
    for device in numpy.asarray(flicker, dtype=float):
        root = periodic(noise_phases, numpy.sqrt(numpy.maximum(device, 0.0)), grid)
        flicker_part = flicker_part + numpy.mean(h[:, None] * root, axis=0) ** 2
    return white_part + flicker_part


def timing_to_phase_noise(timing_density, frequency, offset):
    """L(f) of the free-running oscillator from the timing-rate density S_y(f).

    The timing error integrates S_y, so S_tau = S_y / (2 pi f)^2, phase is 2 pi f0 tau, and
    L is half the one-sided phase density.
    """
    return 0.5 * frequency ** 2 * numpy.asarray(timing_density) / numpy.asarray(offset) ** 2


def frequency_to_phase_noise(frequency_density, offset):
    """L(f) from a one-sided frequency density S_f(f) in Hz^2/Hz, S_phi = S_f / f^2."""
    return 0.5 * numpy.asarray(frequency_density) / numpy.asarray(offset) ** 2


def log_interpolate(frequencies, density, offset):
    """A noise density interpolated in log-log onto the offsets."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies[0] > numpy.min(offset) or frequencies[-1] < numpy.max(offset):
        raise ValueError("noise densities do not span the offsets")
    return numpy.exp(numpy.interp(numpy.log(offset), numpy.log(frequencies), numpy.log(numpy.maximum(density, 1e-300))))


# Loop

def filter_transfers(f, r1, c1, c2, r3, c3):
    """vtune per volt of thermal noise in series with R1 and with R3, pump open.

    The nodes are vcp, vzero and vtune, with C2 at vcp, R1 to C1 at vzero and R3 to
    C3 at vtune, solved for each noise source at each frequency.
    """
    result = {"r1": [], "r3": []}
    for s in 2j * math.pi * numpy.atleast_1d(f):
        admittance = numpy.array([
            [s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
            [-1 / r1, s * c1 + 1 / r1, 0],
            [-1 / r3, 0, s * c3 + 1 / r3],
        ])
        for name, injection in (("r1", [1 / r1, -1 / r1, 0]), ("r3", [1 / r3, 0, -1 / r3])):
            result[name].append(numpy.linalg.solve(admittance, numpy.array(injection, dtype=complex))[2])
    return {name: numpy.array(values) for name, values in result.items()}


def open_loop_gain(f, icp, filter_values, kvco, ratio, period):
    """L(j 2 pi f) of model.loop."""
    s = 2j * math.pi * numpy.asarray(f, dtype=float)
    return loop.open_loop(s, icp, loop.filter_impedance(s, **filter_values), kvco, ratio, period)


def shaping(open_loop):
    """|1 / (1 + L)|^2 for noise inside the oscillator and |L / (1 + L)|^2 for noise at the detector."""
    open_loop = numpy.asarray(open_loop, dtype=complex)
    return numpy.abs(1 / (1 + open_loop)) ** 2, numpy.abs(open_loop / (1 + open_loop)) ** 2


def pump_phase_noise(f, current_density, on_share, icp, filter_values, kvco, ratio, period):
    """Closed-loop L(f) from the pump's current noise, on for on_share of each reference cycle.

    The averaged current density on_share S_i reaches vtune through Z(s) and the
    oscillator's phase through Kvco / (j f), and the loop divides it by 1 + L.
    """
    f = numpy.asarray(f, dtype=float)
    s = 2j * math.pi * f
    z = loop.filter_impedance(s, **filter_values)
    oscillator = numpy.abs(kvco * z / (1j * f)) ** 2
    vco_weight, _ = shaping(open_loop_gain(f, icp, filter_values, kvco, ratio, period))
    return 0.5 * on_share * numpy.asarray(current_density) * oscillator * vco_weight


def resistor_phase_noise(f, temperature_k, filter_values, kvco, open_loop):
    """Closed-loop L(f) of each filter resistor's 4 k T R through its transfer to vtune."""
    transfers = filter_transfers(f, **filter_values)
    vco_weight, _ = shaping(open_loop)
    result = {}
    for name in ("r1", "r3"):
        density = 4 * BOLTZMANN * temperature_k * filter_values[name] * numpy.abs(transfers[name]) ** 2
        result[name] = frequency_to_phase_noise(kvco ** 2 * density, f) * vco_weight
    return result


# Sum and integral

def integrated_jitter(f, phase_noise, frequency, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter in seconds, sqrt(2 integral of L) / (2 pi f0), over low to high in log steps."""
    f = numpy.asarray(f, dtype=float)
    phase_noise = numpy.asarray(phase_noise, dtype=float)
    if f.shape != phase_noise.shape or f.size < 2 or numpy.any(numpy.diff(f) <= 0):
        raise ValueError("phase noise needs rising offsets with one density each")
    if not numpy.all(numpy.isfinite(phase_noise)) or numpy.any(phase_noise < 0):
        raise ValueError("phase noise holds a value that is not a density")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"phase noise runs from {f[0]:g} to {f[-1]:g} Hz, short of {low:g} to {high:g} Hz")

    # Integrate in log frequency, L f d(ln f)
    grid = numpy.logspace(math.log10(low), math.log10(high), 4000)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(f), numpy.log(numpy.maximum(phase_noise, 1e-300))))
    variance = 2 * numpy.trapezoid(values * grid, numpy.log(grid))
    return math.sqrt(variance) / (2 * math.pi * frequency)


def budget(f, sources, frequency):
    """Total L(f) and each source's jitter, the sources being uncorrelated.

    sources maps a name to its closed-loop L(f) on the offsets f. Returns the total density,
    the total jitter and {name: jitter} in seconds.
    """
    if not sources:
        raise ValueError("a budget needs at least one source")
    total = numpy.zeros_like(numpy.asarray(f, dtype=float))
    shares = {}
    for name, density in sources.items():
        total = total + density
        shares[name] = integrated_jitter(f, density, frequency)
    return total, integrated_jitter(f, total, frequency), shares
