"""Cindel jitter estimate"""

import csv
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import noise, pump, spice  # noqa: E402
from model import fits, loop, noise as budget, parameters, tuning  # noqa: E402

# Sources of the CSV and the printed shares, in the order of the plot's legend
SOURCES = ("ring", "vtoi", "pump", "filter")

# Offsets at which the free-running ring is reported
REPORT_OFFSETS_HZ = (1e6, 10e6)

# Zero-offset cycles of the detector run that times the pump's on-time at lock
DETECTOR_CYCLES = 3


def progress(text):
    print(text, file=sys.stderr, flush=True)


def write_table(path, offsets, columns):
    """Phase noise of each source in dBc/Hz against offset."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc" for name in columns])
        for index, offset in enumerate(offsets):
            writer.writerow([f"{offset:.6e}"] + [f"{budget.decibels(values[index]):.3f}" for values in columns.values()])


def ring_phase_noise(sensitivity, frequencies, nodes, frequency, offsets):
    """Free-running L(f) of the ring, every node's devices through its node's ISF.

    The four inner nodes take the inner node's ISF and the two outputs the output node's,
    each in phase after its own rising crossing, since the half-stages of each group are
    alike apart from a few femtofarads of wire.
    """
    density = numpy.zeros_like(offsets)
    for node, (phases, white, flicker) in nodes.items():
        if node not in noise.INNER_NODES + noise.OUTPUT_NODES:
            raise ValueError(f"ring node {node} belongs to neither group of alike half-stages")
        isf = sensitivity["inner"] if node in noise.INNER_NODES else sensitivity["output"]
        flicker_offsets = numpy.array([[budget.log_interpolate(frequencies, row, offsets) for row in device]
                                       for device in flicker])
        density = density + budget.ring_node_density(isf[0], isf[1], phases, white, flicker_offsets)
    return budget.timing_to_phase_noise(density, frequency, offsets)


def main():
    setting_env = spice.signoff_env()
    folder = setting_env["dir"]
    header = setting_env["header"]
    netlist = setting_env["netlist"]
    vdd = setting_env["vdd"]
    temperature = setting_env["temp"] + 273.15
    ratio = parameters.RATIO
    frequency = ratio * parameters.REFERENCE_HZ
    progress(f"noise bench at {setting_env['corner']}, vdd {vdd:g} V, N = {ratio}, {frequency / 1e6:.0f} MHz")

    # Measure the band in use, its gain at the lock voltage and the pump there
    setting = tuning.choose_band(folder, header, vdd, ratio, netlist=netlist, candidates=1)
    band, vlock, code = setting["band"], setting["vlock"], setting["icp"]
    kvco = loop.local_gain({"vdd": vdd, "curves": {band: setting["curves"][band]}}, band, vlock)
    up, down = pump.measure_currents(folder, header, netlist, vdd, [code], [vlock])[(code, vlock)]
    icp = 0.5 * (up + down)
    filter_values, _ = fits.measure_filter(folder, header, netlist, vdd)
    progress(f"band {band}, lock at {vlock:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V, pump code {code} "
             f"gives {icp * 1e6:.1f} uA")

    # Kick the ring for its impulse sensitivity
    sensitivity = noise.ring_sensitivity(folder, header, netlist, band, vlock, vdd, frequency)
    swing = sensitivity["capacitance_f"] * vdd
    isf_rms, isf_mean = budget.isf_figures(*sensitivity["inner"], swing, frequency)
    progress(f"{sensitivity['kicks']} kicks, doubled charge within {100 * sensitivity['linearity']:.1f} % of the "
             f"peak, crossings spread {sensitivity['spread_s'] * 1e15:.0f} fs, kick "
             f"{100 * noise.KICK_CHARGE_C / swing:.1f} % of the inner node's {swing * 1e15:.0f} fC swing, "
             f"each within {sensitivity['aim_error']:.4f} cycles of its phase")
    progress(f"ISF rms {isf_rms:.4f}, mean {isf_mean:.4f}")

    # Stop where the kicks were not small
    noise.check_linearity(sensitivity["linearity"])

    # Read device noise at the cycle's bias points
    frequencies, nodes, _ = noise.ring_device_noise(folder, header, netlist, band, vdd, sensitivity["reference"],
                                                    sensitivity["period_s"])
    bias_frequencies, vtune_density, relative_gain, devices = noise.bias_noise(folder, header, netlist, vdd, vlock)
    progress("V-to-I and bias noise from 100 kHz to 1 MHz: "
             + ", ".join(f"{name} {100 * share:.0f} %" for name, share in devices))
    progress(f"V-to-I moves the starving current {100 * relative_gain:.0f} %/V, which at {frequency / 1e6:.0f} MHz "
             f"is {relative_gain * frequency / 1e6:.0f} MHz/V against the measured {kvco / 1e6:.0f} MHz/V")
    pump_frequencies, pump_density = noise.pump_noise(folder, header, netlist, vdd, code, vlock)

    # Time the pump's pulses at lock
    waves = pump.run_offsets(folder, "noise_detector", header, netlist, vdd, numpy.zeros(DETECTOR_CYCLES),
                             "v(ref) v(fb) v(up) v(dn)", code=code, vcp=vlock)
    on_time = pump.detector_timing(waves, vdd, range(1, DETECTOR_CYCLES))["reset_s"]
    on_share = on_time / parameters.reference_period()

    # Free-running oscillator
    offsets = budget.offsets()
    ring_free = ring_phase_noise(sensitivity, frequencies, nodes, frequency, offsets)
    vtoi_free = budget.frequency_to_phase_noise(
        kvco ** 2 * budget.log_interpolate(bias_frequencies, vtune_density, offsets), offsets)

    # Shape by the closed loop
    open_loop = budget.open_loop_gain(offsets, icp, filter_values, kvco, ratio, parameters.reference_period())
    vco_weight, _ = budget.shaping(open_loop)
    resistors = budget.resistor_phase_noise(offsets, temperature, filter_values, kvco, open_loop)
    sources = {
        "ring": ring_free * vco_weight,
        "vtoi": vtoi_free * vco_weight,
        "pump": budget.pump_phase_noise(offsets, budget.log_interpolate(pump_frequencies, pump_density, offsets),
                                        on_share, icp, filter_values, kvco, ratio, parameters.reference_period()),
        "filter": resistors["r1"] + resistors["r3"],
    }
    total, jitter, shares = budget.budget(offsets, sources, frequency)
    unity, margin = loop.crossover(icp, filter_values, kvco, ratio)

    # Write the phase noise by source
    table = os.path.join(folder, "phase_noise.csv")
    write_table(table, offsets, {"ring_free": ring_free, "vtoi_free": vtoi_free, **sources, "total": total})
    progress(f"wrote {table}")
    progress("divider, retimer and detector timing noise are not in the sum, since no figure is simulated for them")

    print(f"jitter_ps = {jitter * 1e12:.3f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {shares[name] * 1e12:.3f}")
    for offset in REPORT_OFFSETS_HZ:
        value = budget.decibels(numpy.interp(math.log(offset), numpy.log(offsets), ring_free + vtoi_free))
        print(f"free_running_{offset / 1e6:.0f}mhz_dbc = {value:.1f}")
        value = budget.decibels(numpy.interp(math.log(offset), numpy.log(offsets), ring_free))
        print(f"ring_free_{offset / 1e6:.0f}mhz_dbc = {value:.1f}")
    print(f"isf_rms = {isf_rms:.4f}")
    print(f"isf_mean = {isf_mean:.4f}")
    print(f"kicks = {sensitivity['kicks']}")
    print(f"kick_linearity_pct = {100 * sensitivity['linearity']:.2f}")
    print(f"kick_aim_error_cycles = {sensitivity['aim_error']:.4f}")
    print(f"kick_drift_ps = {sensitivity['drift_s'] * 1e12:.2f}")
    print(f"bias_points = {noise.BIAS_PHASES}")
    print(f"bandwidth_mhz = {unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"pump_on_ps = {on_time * 1e12:.0f}")
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"cpu_s = {spice.children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
