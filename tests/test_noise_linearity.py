"""Kick linearity tests"""

import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import noise  # noqa: E402

PERIOD_S = 0.9e-9
CHARGE_C = noise.KICK_CHARGE_C
PHASES = numpy.arange(22) / 22


def progress(text):
    print(text, file=sys.stderr, flush=True)


def lobe(phase, centre, width):
    distance = (phase - centre + 0.5) % 1.0 - 0.5
    return numpy.exp(-(distance / width) ** 2)


# A steep ISF with a large mean, like the ring's at fast_high_rc, in s/C
ISF = {
    noise.INNER_NODE: lambda phase: 1.7e3 * lobe(phase, 0.42, 0.09) - 1.8e3 * lobe(phase, 0.93, 0.04),
    noise.OUTPUT_NODE: lambda phase: 1.6e3 * lobe(phase, 0.38, 0.10) - 1.6e3 * lobe(phase, 0.90, 0.05),
}


def sine_isf(phase):
    return 1.5e3 * numpy.sin(2 * numpy.pi * phase) + 200.0


# The doubled-charge check on given kicks

def kicks(check_phases, gain=1.0):
    """Phases, shifts and charges of the first charge at 22 phases and the doubled one at check_phases.

    gain scales the doubled kicks' shift over its proportional value.
    """
    check_phases = numpy.asarray(check_phases, dtype=float)
    phases = numpy.concatenate((PHASES, check_phases))
    charges = numpy.concatenate((numpy.full(PHASES.size, CHARGE_C), numpy.full(check_phases.size, 2 * CHARGE_C)))
    shifts = sine_isf(phases) * charges
    shifts[PHASES.size:] *= gain
    return phases, shifts, charges


def test_proportional_kicks_pass_with_no_deviation():
    progress("doubled charge exactly proportional at the first charge's phases")
    (phases, values), deviation = noise.doubled_charge_check(*kicks(PHASES[[0, 7, 14]]))
    assert deviation == pytest.approx(0.0, abs=1e-12)
    assert values == pytest.approx(sine_isf(phases), rel=1e-9, abs=0)
    assert noise.check_linearity(deviation) == deviation


def test_deviation_is_a_share_of_the_peak():
    progress("doubled kicks 10 % strong at phase 6/22, near the sine's peak, read 10 % of it")
    peak = numpy.max(numpy.abs(sine_isf(PHASES)))
    _, deviation = noise.doubled_charge_check(*kicks([PHASES[6]], gain=1.10))
    assert deviation == pytest.approx(0.10 * sine_isf(PHASES[6]) / peak, rel=1e-6, abs=0)
    assert deviation > 0.09


def test_weak_and_strong_doubled_kicks_fail_alike():
    progress("doubled kicks 12 % weak or 12 % strong both fail")
    for gain in (0.88, 1.12):
        _, deviation = noise.doubled_charge_check(*kicks(PHASES[[0, 7, 14]], gain=gain))
        assert deviation > noise.LINEARITY_LIMIT
        with pytest.raises(RuntimeError):
            noise.check_linearity(deviation)


def test_worst_check_phase_sets_the_deviation_in_either_order():
    progress("the worst of three check phases, given in both orders")
    phases, shifts, charges = kicks(PHASES[[0, 7, 14]])
    shifts[-1] *= 1.2
    _, forward = noise.doubled_charge_check(phases, shifts, charges)
    order = numpy.concatenate((numpy.arange(PHASES.size), [PHASES.size + 2, PHASES.size + 1, PHASES.size]))
    _, backward = noise.doubled_charge_check(phases[order], shifts[order], charges[order])
    peak = numpy.max(numpy.abs(sine_isf(PHASES)))
    assert forward == pytest.approx(0.2 * abs(sine_isf(PHASES[14])) / peak, rel=1e-6, abs=0)
    assert backward == pytest.approx(forward, rel=1e-12, abs=0)


def test_limit_sits_between_the_good_runs_and_the_bad_one():
    progress("limit above 2.7 % and below 12.4 %")
    assert 0.027 < noise.LINEARITY_LIMIT < 0.124
    assert noise.check_linearity(0.027) == 0.027
    with pytest.raises(RuntimeError):
        noise.check_linearity(0.124)


def test_garbled_kicks_fail():
    progress("garbled kicks: a nan shift, one charge only, unequal lengths, a negative charge, no movement")
    phases, shifts, charges = kicks(PHASES[[0, 7, 14]])
    broken = shifts.copy()
    broken[3] = numpy.nan
    with pytest.raises(ValueError):
        noise.doubled_charge_check(phases, broken, charges)
    with pytest.raises(ValueError):
        noise.doubled_charge_check(phases[:22], shifts[:22], charges[:22])
    with pytest.raises(ValueError):
        noise.doubled_charge_check(phases[22:], shifts[22:], charges[22:])
    with pytest.raises(ValueError):
        noise.doubled_charge_check(phases, shifts[:-1], charges)
    with pytest.raises(ValueError):
        noise.doubled_charge_check(phases, shifts, -charges)
    with pytest.raises(ValueError):
        noise.doubled_charge_check(phases, 0 * shifts, charges)


def test_garbled_deviation_fails():
    progress("a deviation that is not a share")
    for value in (float("nan"), float("inf"), -0.01, "0.01", None):
        with pytest.raises(ValueError):
            noise.check_linearity(value)


# Kicks aimed at the kicked ring's own phases

def reference_series(cycles=400):
    """Rising and falling crossings of the two kicked nodes of a steady ring."""
    base = noise.SETTLE_S - 2 * PERIOD_S + PERIOD_S * numpy.arange(cycles)
    series = {}
    for node, lag in ((noise.INNER_NODE, 0.0), (noise.OUTPUT_NODE, 0.35)):
        series[(node, "rise")] = base + lag * PERIOD_S
        series[(node, "fall")] = base + (lag + 0.5) * PERIOD_S
    return series


def kicked_series(reference, plan, power=0.0):
    """Crossings after kicks whose shift is the ISF at the phase each lands on, times (q / q0) ** power."""
    times, shifts, total = [], [], 0.0
    for kick in plan:
        rises = reference[(kick["node"], "rise")] + total
        phase = ((kick["time_s"] - rises[rises < kick["time_s"]][-1]) / PERIOD_S) % 1.0
        shift = ISF[kick["node"]](phase) * kick["charge_c"] * (kick["charge_c"] / CHARGE_C) ** power
        times.append(kick["time_s"])
        shifts.append(shift)
        total += shift
    summed = numpy.concatenate(([0.0], numpy.cumsum(shifts)))
    return {key: values + summed[numpy.searchsorted(times, values)] for key, values in reference.items()}


def worst_check(reference, plan, kicked):
    """The bench's doubled-charge check over both nodes, and the worst miss of a kick's phase."""
    found = noise.node_sensitivities(reference, kicked, plan, PERIOD_S)
    return found["linearity"], found["aim_error"]


def test_kicks_aimed_by_a_first_run_land_on_their_phases():
    progress("a steep ISF with a large mean: unaimed kicks drift off their phases, aimed ones do not")
    reference = reference_series()
    plan = noise.kick_plan({node: reference[(node, "rise")] for node in (noise.INNER_NODE, noise.OUTPUT_NODE)})

    # Kick on the unkicked crossings, as the bench did before
    first = kicked_series(reference, plan)
    unaimed, unaimed_miss = worst_check(reference, plan, first)
    progress(f"unaimed: check {100 * unaimed:.1f} %, phases missed by up to {unaimed_miss:.4f} cycles")
    assert unaimed > noise.LINEARITY_LIMIT
    assert unaimed_miss > 0.01

    # Kick again, moved by the offsets that kicks on their phases will leave
    offsets = noise.predicted_offsets(plan, first, reference, PERIOD_S)
    aimed = noise.aimed_plan(plan, offsets)
    second = kicked_series(reference, aimed)
    deviation, miss = worst_check(reference, aimed, second)
    progress(f"aimed: check {100 * deviation:.2f} %, phases missed by up to {miss:.4f} cycles")
    assert deviation < 0.5 * noise.LINEARITY_LIMIT
    assert miss < 0.2 * unaimed_miss


def test_aimed_kicks_still_catch_a_non_linear_ring():
    progress("aimed kicks on a ring whose shift grows as q ** 1.25")
    reference = reference_series()
    plan = noise.kick_plan({node: reference[(node, "rise")] for node in (noise.INNER_NODE, noise.OUTPUT_NODE)})
    offsets = noise.predicted_offsets(plan, kicked_series(reference, plan, power=0.25), reference, PERIOD_S)
    aimed = noise.aimed_plan(plan, offsets)
    deviation, _ = worst_check(reference, aimed, kicked_series(reference, aimed, power=0.25))
    progress(f"check {100 * deviation:.1f} %")
    assert deviation > noise.LINEARITY_LIMIT
    with pytest.raises(RuntimeError):
        noise.check_linearity(deviation)


def test_aimed_plan_moves_each_kick_by_the_offset_before_it():
    progress("aimed plan, known offsets")
    plan = [{"time_s": 10e-9, "node": noise.INNER_NODE, "charge_c": CHARGE_C, "phase": 0.0},
            {"time_s": 13e-9, "node": noise.OUTPUT_NODE, "charge_c": CHARGE_C, "phase": 0.0},
            {"time_s": 16e-9, "node": noise.INNER_NODE, "charge_c": CHARGE_C, "phase": 0.5}]
    aimed = noise.aimed_plan(plan, [1e-15, 3e-12, -2e-12, 5e-12])
    moved = numpy.array([kick["time_s"] for kick in aimed]) - numpy.array([kick["time_s"] for kick in plan])
    assert moved * 1e15 == pytest.approx([0.0, 2999.0, -2001.0], abs=1e-3)
    assert [kick["node"] for kick in aimed] == [kick["node"] for kick in plan]
    assert plan[1]["time_s"] == 13e-9


def test_aimed_plan_refuses_garbled_offsets():
    progress("aimed plan with offsets of the wrong count, not numbers, or out of order")
    plan = [{"time_s": 10e-9, "node": noise.INNER_NODE, "charge_c": CHARGE_C},
            {"time_s": 13e-9, "node": noise.OUTPUT_NODE, "charge_c": CHARGE_C}]
    with pytest.raises(ValueError):
        noise.aimed_plan(plan, [0.0, 1e-12])
    with pytest.raises(ValueError):
        noise.aimed_plan(plan, [0.0, numpy.nan, 1e-12])
    with pytest.raises(ValueError):
        noise.aimed_plan(plan, [0.0, -4e-9, 0.0])


def test_predicted_offsets_need_first_charge_kicks_on_both_nodes():
    progress("predicted offsets from a plan with no kick on the output node, or only doubled kicks")
    reference = reference_series()
    plan = noise.kick_plan({node: reference[(node, "rise")] for node in (noise.INNER_NODE, noise.OUTPUT_NODE)})
    inner = [kick for kick in plan if kick["node"] == noise.INNER_NODE]
    with pytest.raises(ValueError):
        noise.predicted_offsets(inner, kicked_series(reference, inner), reference, PERIOD_S)
    doubled = [dict(kick, charge_c=2 * CHARGE_C) for kick in plan]
    with pytest.raises(ValueError):
        noise.predicted_offsets(doubled, kicked_series(reference, doubled), reference, PERIOD_S)


def test_predicted_offsets_of_a_known_ring():
    progress("predicted offsets add up the ISF at each aimed phase")
    reference = reference_series()
    plan = noise.kick_plan({node: reference[(node, "rise")] for node in (noise.INNER_NODE, noise.OUTPUT_NODE)})
    offsets = noise.predicted_offsets(plan, kicked_series(reference, plan), reference, PERIOD_S)
    exact = numpy.concatenate(([0.0], numpy.cumsum([ISF[kick["node"]](kick["phase"]) * kick["charge_c"]
                                                    for kick in plan])))
    assert offsets.shape == exact.shape
    assert offsets[0] == 0.0
    assert 1e12 * offsets == pytest.approx(1e12 * exact, abs=0.5)
    assert 1e12 * abs(offsets[-1]) > 5


def test_crossing_that_the_next_pulse_reaches_is_dropped():
    progress("a crossing 5 ps before a kick's centre, half moved by that kick, stays out of both stretches")
    reference = reference_series(cycles=40)
    rise = reference[(noise.INNER_NODE, "rise")]
    kicks = numpy.array([rise[20] + 5e-12, rise[30] + 0.3 * PERIOD_S])
    shifts = [-1.5e-12, 0.8e-12]
    kicked = {}
    for key, values in reference.items():
        moved = values + numpy.where(values > kicks[0], shifts[0], 0.0) + numpy.where(values > kicks[1], shifts[1], 0.0)
        kicked[key] = moved
    kicked[(noise.INNER_NODE, "rise")][20] += 0.5 * shifts[0]
    measured, spread = noise.timing_shifts(kicked, reference, kicks, PERIOD_S)
    assert 1e15 * measured == pytest.approx([-1500.0, 800.0], abs=1e-3)
    assert 1e15 * spread < 1e-3


# The bench stops on kicks that are not small

def load_bench():
    """benches/noise.py as a module, apart from cindel.noise."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("linearity, stops", [(0.124, True), (0.0196, False)])
def test_bench_stops_before_device_noise_on_large_kicks(tmp_path, monkeypatch, linearity, stops):
    progress(f"noise bench with a doubled-charge check of {100 * linearity:.2f} %")
    bench = load_bench()
    voltages = numpy.linspace(0.45, 1.44, 9)
    monkeypatch.setattr(bench.spice, "signoff_env", lambda: {
        "corner": "fast_high_rc", "vdd": 1.89, "temp": -40.0, "header": "header.spice",
        "netlist": "cells.spice", "dir": str(tmp_path), "process": "ff"})
    monkeypatch.setattr(bench.tuning, "choose_band", lambda *arguments, **keywords: {
        "band": 1, "vlock": 0.8343, "icp": 20, "curves": {1: (voltages, 1120e6 * (1 + 0.6 * (voltages - 0.8343)))}})
    monkeypatch.setattr(bench.pump, "measure_currents", lambda *arguments: {(20, 0.8343): (37e-6, 37e-6)})
    monkeypatch.setattr(bench.fits, "measure_filter", lambda *arguments: (
        {"r1": 15e3, "c1": 31.5e-12, "c2": 0.632e-12, "r3": 11.2e3, "c3": 0.452e-12}, None))
    sensitivity = {"inner": (PHASES, sine_isf(PHASES)), "output": (PHASES, sine_isf(PHASES)), "kicks": 50,
                   "linearity": linearity, "spread_s": 5e-15, "capacitance_f": 84e-15, "aim_error": 3e-4,
                   "drift_s": 10.8e-12, "reference": {}, "period_s": 893e-12}
    monkeypatch.setattr(bench.noise, "ring_sensitivity", lambda *arguments: sensitivity)

    # Mark the first run after the kicks
    class Reached(Exception):
        pass

    def device_noise(*arguments):
        raise Reached()

    monkeypatch.setattr(bench.noise, "ring_device_noise", device_noise)
    with pytest.raises(RuntimeError if stops else Reached):
        bench.main()
