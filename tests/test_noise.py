"""Noise bench tests"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import noise  # noqa: E402
from model import noise as budget  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD_S = 1e-9
SUPPLY = 1.8


def known_isf(phase):
    """A lopsided ISF in s/C, so that its mean and sign both show."""
    return 1.5e3 * numpy.sin(2 * numpy.pi * phase) + 0.3e3


def ring_waves(kicks, cycles=60, step_s=1e-12):
    """Sine-like ring nodes whose timing jumps by each kick's shift just after the kick.

    kicks is a list of (time, shift). Two nodes run half a cycle apart.
    """
    time = numpy.arange(0.0, cycles * PERIOD_S, step_s)
    delay = numpy.zeros_like(time)
    for moment, shift in kicks:
        delay += shift * numpy.clip((time - moment) / 50e-12, 0.0, 1.0)
    phase = 2 * numpy.pi * (time - delay) / PERIOD_S
    return {
        "time": time,
        "v(kicked)": 0.5 * SUPPLY * (1 - numpy.cos(phase)),
        "v(out_n)": 0.5 * SUPPLY * (1 + numpy.cos(phase)),
    }


# Impulse sensitivity

def test_synthetic_kicks_give_the_known_isf():
    print("ISF from a waveform with known kicks")
    names = {"ring_p2": "v(kicked)", "out_n": "v(out_n)"}
    phases = numpy.array([0.05, 0.3, 0.55, 0.8, 0.15, 0.9])
    charge = 2e-15
    times = (5 + 4 * numpy.arange(phases.size)) * PERIOD_S + phases * PERIOD_S + 0.5 * PERIOD_S

    # Give each kick the shift of its true phase, after the shifts of the kicks before it
    true_phases, shifts = [], []
    for phase in phases:
        true_phases.append((phase - sum(shifts) / PERIOD_S) % 1.0)
        shifts.append(known_isf(true_phases[-1]) * charge)
    reference = noise.crossing_series(ring_waves([]), SUPPLY, names)
    kicked = noise.crossing_series(ring_waves(list(zip(times, shifts))), SUPPLY, names)
    measured, spread = noise.timing_shifts(kicked, reference, times, PERIOD_S)
    assert measured == pytest.approx(shifts, abs=0.02e-12)

    # Read each kick's phase after the kicked node's rising crossing, a quarter cycle in
    read = noise.kick_phases(kicked[("ring_p2", "rise")], times, PERIOD_S)
    rise_phase = 0.25
    assert read == pytest.approx((numpy.array(true_phases) + 0.5 - rise_phase) % 1.0, abs=2e-3)
    sorted_phases, isf = noise.sensitivity(read, measured, numpy.full(phases.size, charge))
    assert numpy.all(numpy.diff(sorted_phases) > 0)
    assert isf == pytest.approx(known_isf((sorted_phases + rise_phase - 0.5) % 1.0), abs=15)


def test_a_delaying_kick_gives_a_positive_shift():
    print("sign of a kick's shift")
    names = {"ring_p2": "v(kicked)", "out_n": "v(out_n)"}
    times = numpy.array([10.3e-9, 20.3e-9])
    reference = noise.crossing_series(ring_waves([], cycles=30), SUPPLY, names)
    kicked = noise.crossing_series(ring_waves(list(zip(times, [3e-12, -1e-12])), cycles=30), SUPPLY, names)
    measured, _ = noise.timing_shifts(kicked, reference, times, PERIOD_S)
    assert measured[0] == pytest.approx(3e-12, abs=0.02e-12)
    assert measured[1] == pytest.approx(-1e-12, abs=0.02e-12)


def test_kick_pulse_carries_its_charge():
    print("charge of a kick pulse")
    plan = [{"time_s": 5e-9, "node": noise.INNER_NODE, "charge_c": 2e-15},
            {"time_s": 9e-9, "node": noise.INNER_NODE, "charge_c": 4e-15},
            {"time_s": 7e-9, "node": noise.OUTPUT_NODE, "charge_c": 1e-15}]
    values = numpy.array([float(word) for word in noise.kick_wave(plan, noise.INNER_NODE).split()])
    time, current = values[0::2], values[1::2]
    assert numpy.trapezoid(current, time) == pytest.approx(6e-15, rel=1e-6, abs=0)


def test_kick_plan_alternates_nodes_and_doubles_the_check():
    print("kick plan")
    rises = {node: 1e-9 * numpy.arange(400) + noise.SETTLE_S + 0.2e-9 for node in (noise.INNER_NODE, noise.OUTPUT_NODE)}
    plan = noise.kick_plan(rises)
    assert len(plan) == 2 * (noise.KICK_PHASES + noise.CHECK_PHASES)
    assert 20 <= len(plan) <= 50
    assert [kick["node"] for kick in plan[:4]] == [noise.INNER_NODE, noise.OUTPUT_NODE] * 2
    charges = numpy.array([kick["charge_c"] for kick in plan])
    assert numpy.sum(charges == noise.KICK_CHARGE_C) == 2 * noise.KICK_PHASES
    assert numpy.sum(charges == noise.CHECK_SCALE * noise.KICK_CHARGE_C) == 2 * noise.CHECK_PHASES
    assert numpy.all(numpy.diff([kick["time_s"] for kick in plan]) > 2e-9)


def test_runs_that_differ_before_the_kicks_fail():
    print("unlike runs")
    names = {"ring_p2": "v(kicked)", "out_n": "v(out_n)"}
    reference = noise.crossing_series(ring_waves([], cycles=30), SUPPLY, names)
    other = {key: values + 5e-12 for key, values in reference.items()}
    with pytest.raises(ValueError):
        noise.timing_shifts(other, reference, numpy.array([10.3e-9]), PERIOD_S)
    with pytest.raises(ValueError):
        noise.timing_shifts({("ring_p2", "rise"): reference[("ring_p2", "rise")]}, reference,
                            numpy.array([10.3e-9]), PERIOD_S)


# Device noise tables

def test_missing_or_garbled_noise_table_fails():
    print("missing and garbled noise tables")
    with pytest.raises(ValueError):
        noise.noise_table(os.path.join(CASES, "noise_absent.txt"))
    with pytest.raises(ValueError):
        noise.noise_table(os.path.join(CASES, "noise_garbled.txt"))


def test_netlist_without_the_kicked_node_fails():
    print("ring without its kicked node")
    with pytest.raises(ValueError):
        noise.exposed_ring(os.path.join(CASES, "noise_ring_renamed.spice"), "ring_kicked", [noise.INNER_NODE])
    with pytest.raises(ValueError):
        noise.subcircuit_lines(os.path.join(CASES, "noise_ring_renamed.spice"), "vtoi")


def test_split_density_finds_floor_and_flicker():
    print("white floor under flicker")
    frequencies = numpy.logspace(3, 10, 15)
    density = 1e-16 / frequencies + 4e-23
    white, flicker = noise.split_density(frequencies, density)
    assert white == pytest.approx(4e-23, rel=0.02, abs=0)
    assert flicker[2] == pytest.approx(1e-16 / frequencies[2], rel=0.01, abs=0)


# Budget

def test_flat_phase_noise_integrates_to_the_known_jitter():
    print("flat L(f)")
    offsets = budget.offsets()
    level = 1e-12
    expected = math.sqrt(2 * level * (budget.HIGH_HZ - budget.LOW_HZ)) / (2 * math.pi * 1.12e9)
    found = budget.integrated_jitter(offsets, numpy.full(offsets.size, level), 1.12e9)
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_falling_phase_noise_integrates_to_the_known_jitter():
    print("L(f) falling as 1/f^2")
    offsets = budget.offsets()
    constant = 1e-2
    expected = math.sqrt(2 * constant * (1 / budget.LOW_HZ - 1 / budget.HIGH_HZ)) / (2 * math.pi * 1e9)
    assert budget.integrated_jitter(offsets, constant / offsets ** 2, 1e9) == pytest.approx(expected, rel=1e-4, abs=0)


def test_budget_adds_sources_in_power():
    print("sum of sources")
    offsets = budget.offsets()
    total, jitter, shares = budget.budget(offsets, {"a": numpy.full(offsets.size, 3e-12),
                                                    "b": numpy.full(offsets.size, 1e-12)}, 1e9)
    assert jitter == pytest.approx(math.hypot(shares["a"], shares["b"]), rel=1e-6, abs=0)
    assert shares["a"] == pytest.approx(math.sqrt(3) * shares["b"], rel=1e-6, abs=0)


def test_garbled_or_short_phase_noise_fails():
    print("garbled phase noise")
    offsets = budget.offsets()
    with pytest.raises(ValueError):
        budget.integrated_jitter(offsets, numpy.full(offsets.size, numpy.nan), 1e9)
    with pytest.raises(ValueError):
        budget.integrated_jitter(offsets, numpy.full(offsets.size, -1e-12), 1e9)
    with pytest.raises(ValueError):
        budget.integrated_jitter(offsets[:200], numpy.full(200, 1e-12), 1e9)
    with pytest.raises(ValueError):
        budget.budget(offsets, {}, 1e9)


def test_known_open_loop_gives_known_shaping():
    print("closed-loop shaping of L = fc / (j f)")
    f = numpy.array([1e5, 1e6, 1e7])
    vco_weight, reference_weight = budget.shaping(1e6 / (1j * f))
    assert vco_weight == pytest.approx([1 / 101, 0.5, 100 / 101], rel=1e-9)
    assert reference_weight == pytest.approx([100 / 101, 0.5, 1 / 101], rel=1e-9)


def test_pump_noise_follows_the_detector_transfer():
    print("pump noise against (2 pi N / Icp)^2 |L / (1 + L)|^2")
    values = {"r1": 13.4e3, "c1": 28e-12, "c2": 0.52e-12, "r3": 10e3, "c3": 0.42e-12}
    f = numpy.logspace(4, 7, 7)
    icp, kvco, ratio, period = 42e-6, 450e6, 28, 25e-9
    density, share = 1e-22, 0.012
    _, reference_weight = budget.shaping(budget.open_loop_gain(f, icp, values, kvco, ratio, period))
    expected = 0.5 * share * density * (2 * math.pi * ratio / icp) ** 2 * reference_weight
    measured = budget.pump_phase_noise(f, numpy.full(f.size, density), share, icp, values, kvco, ratio, period)
    assert measured == pytest.approx(expected, rel=1e-9, abs=0)


def test_filter_transfers_at_low_frequency():
    print("resistor noise at vtune below every pole")
    values = {"r1": 13.4e3, "c1": 28e-12, "c2": 0.52e-12, "r3": 10e3, "c3": 0.42e-12}
    total = values["c1"] + values["c2"] + values["c3"]
    transfers = budget.filter_transfers(1.0, **values)
    assert abs(transfers["r1"][0]) == pytest.approx(values["c1"] / total, rel=1e-6)
    assert abs(transfers["r3"][0]) == pytest.approx((values["c1"] + values["c2"]) / total, rel=1e-6)


def test_ring_node_density_uses_rms_for_white_and_mean_for_flicker():
    print("effective ISF, rms and mean")
    phases = numpy.arange(24) / 24
    isf_phases = numpy.arange(30) / 30
    white = numpy.full(24, 4e-23)
    flicker = numpy.full((1, 24, 2), 9e-22)

    # A constant ISF keeps both parts
    density = budget.ring_node_density(isf_phases, numpy.full(30, 2e3), phases, white, flicker)
    assert density == pytest.approx(4e6 * (4e-23 + 9e-22), rel=1e-9, abs=0)

    # A sine ISF averages flicker away but keeps half its square for white
    sine = 2e3 * numpy.sin(2 * numpy.pi * isf_phases)
    density = budget.ring_node_density(isf_phases, sine, phases, white, flicker)
    assert density == pytest.approx(0.5 * 4e6 * 4e-23, rel=0.02, abs=0)

    # Flicker that is on only where the ISF is positive does not cancel
    gated = numpy.zeros((1, 24, 2))
    gated[0, :12] = 9e-22
    expected = (2e3 / math.pi) ** 2 * 9e-22
    found = budget.ring_node_density(isf_phases, sine, phases, 0 * white, gated)[0]
    assert found == pytest.approx(expected, rel=0.05, abs=0)


def test_independent_devices_on_opposite_lobes_add():
    print("two devices flickering on opposite lobes of the ISF")
    phases = numpy.arange(24) / 24
    isf_phases = numpy.arange(30) / 30
    sine = 2e3 * numpy.sin(2 * numpy.pi * isf_phases)
    pull_up = numpy.zeros((24, 1))
    pull_up[:12] = 9e-22
    pull_down = numpy.zeros((24, 1))
    pull_down[12:] = 9e-22
    one = budget.ring_node_density(isf_phases, sine, phases, numpy.zeros(24), numpy.array([pull_up]))[0]
    both = budget.ring_node_density(isf_phases, sine, phases, numpy.zeros(24), numpy.array([pull_up, pull_down]))[0]
    assert both == pytest.approx(2 * one, rel=0.02, abs=0)


def test_device_nodes_follow_the_stack():
    print("ring devices to their nodes")
    nodes = noise.device_nodes(os.path.join(ROOT, "circuits", "ring.spice"))
    assert nodes["xstarve_p_p1"] == "ring_p1"
    assert nodes["xstarve_n_n3"] == "out_n"
    assert nodes["xswitch0_p2"] == "ring_p2"
    assert sorted(set(nodes.values())) == sorted(noise.RING_NODES)


def test_flicker_shares_split_each_node():
    print("flicker shares of the summary")
    nodes = {f"xdrive_{node}": node for node in noise.RING_NODES}
    nodes.update({f"xstarve_{node}": node for node in noise.RING_NODES})
    text = ""
    for point in range(2):
        text += f"flicker summary {point}\n"
        for node in noise.RING_NODES:
            text += f"onoise_total.m.xring.xdrive_{node}.msky130_fd_pr__nfet_01v8.1overf = {3e-4 if point else 1e-4}\n"
            text += f"onoise_total.m.xring.xstarve_{node}.msky130_fd_pr__nfet_01v8.1overf = 1e-4\n"
    shares = noise.flicker_shares(text, 2, nodes)
    assert shares["out_p"]["xdrive_out_p"] == pytest.approx([0.5, 0.9])
    with pytest.raises(ValueError):
        noise.flicker_shares(text, 3, nodes)
    with pytest.raises(ValueError):
        noise.flicker_shares(text, 2, {name: node for name, node in nodes.items() if "starve" not in name})


def test_timing_and_frequency_noise_to_phase_noise():
    print("L(f) from timing and frequency densities")
    assert budget.timing_to_phase_noise(1e-20, 1e9, 1e6) == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert budget.frequency_to_phase_noise(2e4, 1e6) == pytest.approx(1e-8, rel=1e-6, abs=0)


def test_isf_figures_of_a_known_isf():
    print("ISF rms and mean")
    phases = numpy.arange(360) / 360
    h = (0.2 + numpy.sin(2 * numpy.pi * phases)) / (100e-15 * 2 * math.pi * 1e9)
    rms, mean = budget.isf_figures(phases, h, 100e-15, 1e9)
    assert mean == pytest.approx(0.2, abs=1e-6)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-4)


# Table and plot

def test_phase_noise_table_plots_and_a_short_one_fails(tmp_path):
    print("phase noise table and plot")
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import importlib.util

    spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    import plots

    offsets = budget.offsets(5)
    columns = {name: numpy.full(5, 1e-10) for name in
               ("ring_free", "vtoi_free", "ring", "vtoi", "pump", "filter", "total")}
    table = tmp_path / "phase_noise.csv"
    bench.write_table(str(table), offsets, columns)
    read = plots.read_columns(str(table))
    assert read["total_dbc"] == pytest.approx([-100.0] * 5)
    plots.noise_plot(str(table), str(tmp_path / "noise.png"))
    assert (tmp_path / "noise.png").stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.noise_plot(os.path.join(CASES, "noise_table_short.csv"), str(tmp_path / "short.png"))


def test_device_shares_rank_the_summary():
    print("device shares of the noise summary")
    text = ("onoise_total = 5.0e-03\n"
            "onoise_total.m.xvtoi.xsmall.msky130_fd_pr__nfet_01v8 = 1.0e-03\n"
            "onoise_total.m.xvtoi.xsmall.msky130_fd_pr__nfet_01v8.1overf = 0.9e-03\n"
            "onoise_total.m.xvtoi.xlarge.msky130_fd_pr__pfet_01v8 = 3.0e-03\n")
    shares = noise.device_shares(text)
    assert [name for name, _ in shares] == ["xvtoi.xlarge", "xvtoi.xsmall"]
    assert shares[0][1] == pytest.approx(0.9)
    with pytest.raises(ValueError):
        noise.device_shares("onoise_total = 5.0e-03\n")


# Starving devices

def test_starving_gain_deck_takes_each_gate_model_from_the_ring(tmp_path):
    print("starving devices' models from the ring's netlist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(os.path.join(ROOT, "circuits", "ring.spice")).read())
    deck = tmp_path / "starving.spice"
    noise.starving_gain_deck(str(deck), "header.spice", str(netlist), SUPPLY, 0.9)
    text = deck.read_text()
    assert "@m.xload_vbn.msky130_fd_pr__nfet_01v8_lvt[gm]" in text
    assert "@m.xload_vbp.msky130_fd_pr__pfet_01v8[gm]" in text
    assert text.count("Xload_") == 12

    # Follow a ring whose sinks are standard-threshold devices
    netlist.write_text(netlist.read_text().replace("nfet_01v8_lvt", "nfet_01v8"))
    noise.starving_gain_deck(str(deck), "header.spice", str(netlist), SUPPLY, 0.9)
    assert "@m.xload_vbn.msky130_fd_pr__nfet_01v8[gm]" in deck.read_text()

    # Refuse a ring without sinks on vbn
    netlist.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("Xstarve_n")))
    with pytest.raises(ValueError):
        noise.starving_gain_deck(str(deck), "header.spice", str(netlist), SUPPLY, 0.9)
