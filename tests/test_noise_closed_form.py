"""Closed-form phase noise tests"""

import importlib.util
import math
import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import noise  # noqa: E402
from model import loop, noise as budget  # noqa: E402

# Load the bench by path, because benches/ holds a model.py that shadows the model package
SPEC = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

RING = os.path.join(ROOT, "circuits", "ring.spice")
BOLTZMANN = 1.380649e-23
SUPPLY = 1.8

# Ring at 1.12 GHz, 60 fC swing
FREQUENCY_HZ = 1.12e9
CHARGE_SWING_C = 60e-15

# Unequal white floors in A^2/Hz
INNER_WHITE = 4e-23
OUTPUT_WHITE = 1e-22

# Device flicker corner
FLICKER_CORNER_HZ = 3e6

# Frequencies of the device decks
DECK_FREQUENCIES = numpy.logspace(3, 10, 15)

# Loop of the jitter row
RATIO = 28
PERIOD_S = 25e-9
KVCO_HZ_PER_V = 450e6
ICP_A = 42e-6
FILTER = {"r1": 13.4e3, "c1": 28e-12, "c2": 0.52e-12, "r3": 10e3, "c3": 0.42e-12}

# A loop whose bandwidth sits near 20 kHz, so that 20 MHz lies a thousand times above it.
# Its C2 and C3 of 0.1 fF put every pole above 100 GHz, so its filter is R1 from its zero up.
SLOW_ICP_A = 0.7e-6
SLOW_FILTER = {"r1": 10e3, "c1": 10e-9, "c2": 0.1e-15, "r3": 2.5e3, "c3": 0.1e-15}


def hajimiri_lee(gamma_rms, gamma_mean, white, flicker, charge_swing, offset):
    """L(f) of one node from its dimensionless ISF and a current noise of white plus flicker density.

    Hajimiri and Lee, in A general theory of phase noise in electrical oscillators, give
    L = Gamma_rms^2 (i^2/df) / (2 q_max^2 w^2) for white noise at offset w = 2 pi f, and
    Gamma_dc^2 in place of Gamma_rms^2 for flicker, which only baseband noise reaches, so
    the 1/f^3 corner is the flicker corner times (Gamma_dc / Gamma_rms)^2.

    The noise bench's convention gives the same. It takes h = d tau / dq in s/C, so
    Gamma = h q_max 2 pi f0. The ring's timing rate y = d tau / dt has the density
    S_y = mean(h^2) B + mean(h)^2 F, the timing error tau has S_y / (2 pi f)^2, the phase
    2 pi f0 tau has f0^2 S_y / f^2, and L is half of that, as ring_phase_noise returns.
    Putting h in terms of Gamma gives the expression above, with B and F one-sided in A^2/Hz.
    A unit sine has Gamma_rms^2 = 1/2 and Gamma_dc = 0.
    """
    omega = 2 * math.pi * numpy.asarray(offset, dtype=float)
    return (gamma_rms ** 2 * white + gamma_mean ** 2 * flicker) / (2 * charge_swing ** 2 * omega ** 2)


def isf_seconds_per_coulomb(gamma):
    """h in s/C of a dimensionless ISF, at the test's charge swing and frequency."""
    return numpy.asarray(gamma) / (CHARGE_SWING_C * 2 * math.pi * FREQUENCY_HZ)


def sensitivity_of(inner, output, points=720):
    """ISF of both node groups in the form of ring_sensitivity, from functions of phase."""
    phases = numpy.arange(points) / points
    return {"inner": (phases, isf_seconds_per_coulomb(inner(phases))),
            "output": (phases, isf_seconds_per_coulomb(output(phases)))}


def white_of(node):
    return INNER_WHITE if node in noise.INNER_NODES else OUTPUT_WHITE


def flicker_of(node, frequencies):
    """Flicker density K / f of a node, crossing its white floor at the flicker corner."""
    return white_of(node) * FLICKER_CORNER_HZ / numpy.asarray(frequencies, dtype=float)


def deck_offsets(low=budget.LOW_HZ, high=budget.HIGH_HZ):
    """The deck's own frequencies inside a band, where log-log interpolation between its points is exact."""
    return DECK_FREQUENCIES[(DECK_FREQUENCIES >= low * (1 - 1e-9)) & (DECK_FREQUENCIES <= high)]


def known_nodes(with_flicker, count=24):
    """Every ring node with white noise, and flicker where asked, alike at every bias point."""
    phases = numpy.arange(count) / count
    nodes = {}
    for node in noise.RING_NODES:
        flicker = flicker_of(node, DECK_FREQUENCIES) if with_flicker else numpy.zeros(DECK_FREQUENCIES.size)
        nodes[node] = (phases, numpy.full(count, white_of(node)), numpy.array([numpy.tile(flicker, (count, 1))]))
    return nodes


def expected_ring(gamma_inner, gamma_output, offsets, with_flicker):
    """Sum of hajimiri_lee over the six nodes, with (rms, mean) of each group's ISF."""
    total = numpy.zeros(len(offsets))
    for node in noise.RING_NODES:
        rms, mean = gamma_inner if node in noise.INNER_NODES else gamma_output
        flicker = flicker_of(node, offsets) if with_flicker else 0.0
        total = total + hajimiri_lee(rms, mean, white_of(node), flicker, CHARGE_SWING_C, offsets)
    return total


def sine(amplitude, mean=0.0):
    return lambda phase: mean + amplitude * numpy.sin(2 * math.pi * phase)


# Ring phase noise from the ISF and device noise

def test_sine_isf_with_white_noise_gives_hajimiri_and_lee():
    print("unit sine ISF on the inner nodes, half sine on the outputs, white noise")
    offsets = budget.offsets()
    sensitivity = sensitivity_of(sine(1.0), sine(0.5))
    found = bench.ring_phase_noise(sensitivity, DECK_FREQUENCIES, known_nodes(False), FREQUENCY_HZ, offsets)

    # Take Gamma_rms^2 of 1/2 and 1/8
    expected = expected_ring((math.sqrt(0.5), 0.0), (math.sqrt(0.125), 0.0), offsets, False)
    at_one_mhz = budget.decibels(numpy.interp(1e6, offsets, expected))
    print(f"closed form {at_one_mhz:.2f} dBc/Hz at 1 MHz, found "
          f"{budget.decibels(numpy.interp(1e6, offsets, found)):.2f} dBc/Hz")
    assert found == pytest.approx(expected, rel=1e-3, abs=0)

    # Check 1 MHz by hand
    by_hand = (4 * 0.5 * 4e-23 + 2 * 0.125 * 1e-22) / (2 * (60e-15) ** 2 * (2 * math.pi * 1e6) ** 2)
    closed = expected_ring((math.sqrt(0.5), 0.0), (math.sqrt(0.125), 0.0), [1e6], False)[0]
    assert closed == pytest.approx(by_hand, rel=1e-12, abs=0)


def test_each_node_group_takes_its_own_isf():
    print("inner and output ISFs swapped give the swapped closed form")
    offsets = budget.offsets(20)
    sensitivity = sensitivity_of(sine(0.5), sine(1.0))
    found = bench.ring_phase_noise(sensitivity, DECK_FREQUENCIES, known_nodes(False), FREQUENCY_HZ, offsets)
    expected = expected_ring((math.sqrt(0.125), 0.0), (math.sqrt(0.5), 0.0), offsets, False)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)

    # Refuse an unknown node
    nodes = known_nodes(False)
    nodes["ring_p3"] = nodes.pop("out_p")
    with pytest.raises(ValueError):
        bench.ring_phase_noise(sensitivity, DECK_FREQUENCIES, nodes, FREQUENCY_HZ, offsets)


def test_isf_mean_turns_flicker_into_a_one_over_f_cubed_region():
    print("ISF of 0.25 + sin with flicker, whose 1/f^3 region ends at 3 MHz times 0.0625 / 0.5625")
    offsets = budget.offsets()
    sensitivity = sensitivity_of(sine(1.0, 0.25), sine(1.0, 0.25))
    found = bench.ring_phase_noise(sensitivity, DECK_FREQUENCIES, known_nodes(True), FREQUENCY_HZ, offsets)
    gamma = (math.sqrt(0.0625 + 0.5), 0.25)
    expected = expected_ring(gamma, gamma, offsets, True)
    assert found == pytest.approx(expected, rel=2e-3, abs=0)

    # Check the 1/f^3 corner, where the flicker part equals the white part
    corner = FLICKER_CORNER_HZ * gamma[1] ** 2 / gamma[0] ** 2
    white_only = bench.ring_phase_noise(sensitivity, DECK_FREQUENCIES, known_nodes(False), FREQUENCY_HZ, offsets)
    ratio = numpy.interp(math.log(corner), numpy.log(offsets), found / white_only)
    print(f"1/f^3 corner at {corner / 1e3:.0f} kHz, total over white there {ratio:.4f}")
    assert ratio == pytest.approx(2.0, rel=2e-3)

    # Drop flicker by a mean-free ISF
    pure = bench.ring_phase_noise(sensitivity_of(sine(1.0), sine(1.0)), DECK_FREQUENCIES, known_nodes(True),
                                  FREQUENCY_HZ, offsets)
    expected = expected_ring((math.sqrt(0.5), 0.0), (math.sqrt(0.5), 0.0), offsets, False)
    assert pure == pytest.approx(expected, rel=2e-3, abs=0)


# Device noise tables through the ring noise run

def ring_waves(cycles=6, steps=400):
    """Unkicked waveforms of the six ring nodes, each a raised cosine at its own phase, and the gates."""
    period = 1 / FREQUENCY_HZ
    time = numpy.arange(cycles * steps) * period / steps
    names = noise.probe_names()
    waves = {"time": time, "v(xcell.vbp)": numpy.full(time.size, 0.62), "v(xcell.vbn)": numpy.full(time.size, 0.71)}
    for index, node in enumerate(noise.RING_NODES):
        waves[names[node]] = 0.5 * SUPPLY * (1 - numpy.cos(2 * math.pi * (time / period - index / 6)))
    return waves


class RingNoiseStandIn:
    """Stand-in for ngspice on the ring noise deck: each node's table holds white plus K / f.

    Every table that the deck writes gets the node's density, as the unit-gain sense source
    gives it in A/sqrt(Hz), and the log gets a flicker summary at every bias point that
    splits each node's flicker between two of its devices, a quarter and three quarters.
    """

    def __init__(self, scale=1.0):
        self.scale = scale
        self.tables = []
        owners = {}
        for device, node in noise.device_nodes(RING).items():
            owners.setdefault(node, []).append(device)
        self.devices = {node: sorted(names)[:2] for node, names in owners.items()}

    def __call__(self, path):
        with open(path) as handle:
            deck = handle.read()
        for table in re.findall(r"^wrdata (\S+) onoise_spectrum$", deck, flags=re.MULTILINE):
            node = re.match(r"ring_noise_(.+)_(\d+)\.txt$", os.path.basename(table)).group(1)
            density = self.scale * (white_of(node) + flicker_of(node, DECK_FREQUENCIES))
            numpy.savetxt(table, numpy.column_stack([DECK_FREQUENCIES, numpy.sqrt(density)]))
            self.tables.append(table)
        log = []
        for point in range(len(re.findall(r"^echo flicker summary", deck, flags=re.MULTILINE))):
            log.append(f"flicker summary {point}")
            for node in noise.RING_NODES:
                for device, power in zip(self.devices[node], (0.25, 0.75)):
                    name = f"onoise_total.m.xring.{device}.msky130_fd_pr__nfet_01v8.1overf"
                    log.append(f"{name} = {math.sqrt(power):.9e}")
        return "\n".join(log) + "\n"


def test_ring_noise_run_and_isf_give_hajimiri_and_lee(tmp_path, monkeypatch):
    print("ring noise deck through a stand-in simulator, then the ISF, against the closed form")
    stand_in = RingNoiseStandIn()
    monkeypatch.setattr(noise.spice, "run", stand_in)
    waves = ring_waves()
    frequencies, nodes, _ = noise.ring_device_noise(str(tmp_path), "header.spice", RING, 3, SUPPLY, waves,
                                                    1 / FREQUENCY_HZ)
    assert len(stand_in.tables) == len(noise.RING_NODES) * noise.BIAS_PHASES
    assert frequencies == pytest.approx(DECK_FREQUENCIES, rel=1e-9, abs=0)

    # Read each node's floor and flicker
    for node in noise.RING_NODES:
        phases, white, flicker = nodes[node]
        assert white == pytest.approx(numpy.full(noise.BIAS_PHASES, white_of(node)), rel=2e-3, abs=0)
        assert flicker.shape == (2, noise.BIAS_PHASES, DECK_FREQUENCIES.size)
        assert flicker.sum(axis=0)[0, 2] == pytest.approx(flicker_of(node, DECK_FREQUENCIES[2]), rel=2e-3, abs=0)

    # Turn tables and ISF into L(f)
    offsets = budget.offsets()
    sensitivity = sensitivity_of(sine(1.0, 0.25), sine(0.5, 0.25))
    found = bench.ring_phase_noise(sensitivity, frequencies, nodes, FREQUENCY_HZ, offsets)
    expected = expected_ring((math.sqrt(0.0625 + 0.5), 0.25), (math.sqrt(0.0625 + 0.125), 0.25), offsets, True)
    print(f"L at 1 MHz {budget.decibels(numpy.interp(1e6, offsets, found)):.2f} dBc/Hz, closed form "
          f"{budget.decibels(numpy.interp(1e6, offsets, expected)):.2f} dBc/Hz")
    assert found == pytest.approx(expected, rel=5e-3, abs=0)


def test_ring_noise_reads_the_tables_it_is_given(tmp_path):
    print("ring noise tables of a known white floor and flicker, read directly")
    tables = {}
    for node in noise.RING_NODES:
        for point in range(2):
            density = (1 + point) * (white_of(node) + flicker_of(node, DECK_FREQUENCIES))
            tables[(node, point)] = str(tmp_path / f"{node}_{point}.txt")
            numpy.savetxt(tables[(node, point)], numpy.column_stack([DECK_FREQUENCIES, numpy.sqrt(density)]))
    frequencies, densities = noise.ring_noise(tables, 2)
    white, flicker = densities["out_n"]
    assert white == pytest.approx([OUTPUT_WHITE, 2 * OUTPUT_WHITE], rel=2e-3, abs=0)
    assert flicker[:, 0] == pytest.approx(numpy.array([1, 2]) * flicker_of("out_n", DECK_FREQUENCIES[0]), rel=2e-3,
                                          abs=0)

    # Refuse other frequencies
    numpy.savetxt(tables[("ring_p1", 1)], numpy.column_stack([2 * DECK_FREQUENCIES, numpy.ones(15) * 1e-11]))
    with pytest.raises(ValueError):
        noise.ring_noise(tables, 2)


# Starving devices and the V-to-I

# Unequal sink and source operating points
SINK_GM_S, SINK_ID_A = 1.1e-3, 95e-6
SOURCE_GM_S, SOURCE_ID_A = 0.62e-3, 88e-6

# Stand-in gate gains and noise
SINK_GATE_PER_V = 0.35
SOURCE_GATE_PER_V = -0.42
SINK_NOISE = 2e-15
SOURCE_NOISE = 1e-15
VTOI_FLICKER_CORNER_HZ = 20e6


def operating_point_log(scale=1.0):
    return (f"gm_vbn = {scale * SINK_GM_S:.9e}\nid_vbn = {SINK_ID_A:.9e}\n"
            f"gm_vbp = {scale * SOURCE_GM_S:.9e}\nid_vbp = {-SOURCE_ID_A:.9e}\n")


def gate_noise(level, frequencies):
    return level * (1 + VTOI_FLICKER_CORNER_HZ / numpy.asarray(frequencies, dtype=float))


class BiasStandIn:
    """Stand-in for ngspice on the starving and V-to-I decks.

    The starving deck gets the operating point above. On the V-to-I deck the stand-in plays
    a V-to-I whose gates move by SINK_GATE_PER_V and SOURCE_GATE_PER_V per volt of vtune and
    carry their own uncorrelated noise, and it weighs them by the two E sources that the deck
    holds, as ngspice would.
    """

    def __init__(self):
        self.weights = None

    def __call__(self, path):
        with open(path) as handle:
            deck = handle.read()
        if "gm over current" in deck:
            return operating_point_log()
        sink = float(re.search(r"^Esink sink_share 0 vbn 0 (\S+)$", deck, flags=re.MULTILINE).group(1))
        source = float(re.search(r"^Esource relative sink_share vbp 0 (\S+)$", deck, flags=re.MULTILINE).group(1))
        self.weights = (sink, source)
        output = (sink ** 2 * gate_noise(SINK_NOISE, DECK_FREQUENCIES)
                  + source ** 2 * gate_noise(SOURCE_NOISE, DECK_FREQUENCIES))
        gain = abs(sink * SINK_GATE_PER_V - source * SOURCE_GATE_PER_V)
        table = re.search(r"^wrdata (\S+) onoise_spectrum inoise_spectrum$", deck, flags=re.MULTILINE).group(1)
        numpy.savetxt(table, numpy.column_stack([DECK_FREQUENCIES, numpy.sqrt(output), numpy.sqrt(output) / gain]))
        return ("onoise_total = 1.0e-04\n"
                "onoise_total.m.xvtoi.xsink_diode.msky130_fd_pr__nfet_01v8_lvt = 8.0e-05\n"
                "onoise_total.m.xvtoi.xmirror.msky130_fd_pr__pfet_01v8 = 6.0e-05\n")


def test_starving_gains_are_gm_over_current_of_each_gate(tmp_path, monkeypatch):
    print("starving gm over current of 11.58 /V on the sink and 7.05 /V on the source")
    monkeypatch.setattr(noise.spice, "run", lambda path: operating_point_log())
    gains = noise.starving_gains(str(tmp_path), "header.spice", RING, SUPPLY, 0.9)
    assert gains["vbn"] == pytest.approx(SINK_GM_S / SINK_ID_A, rel=1e-6, abs=0)
    assert gains["vbp"] == pytest.approx(SOURCE_GM_S / SOURCE_ID_A, rel=1e-6, abs=0)

    # Refuse missing or zero figures
    monkeypatch.setattr(noise.spice, "run", lambda path: operating_point_log().replace("gm_vbp", "gx_vbp"))
    with pytest.raises(RuntimeError):
        noise.starving_gains(str(tmp_path), "header.spice", RING, SUPPLY, 0.9)
    monkeypatch.setattr(noise.spice, "run", lambda path: operating_point_log().replace(f"{SINK_ID_A:.9e}", "0.0"))
    with pytest.raises(RuntimeError):
        noise.starving_gains(str(tmp_path), "header.spice", RING, SUPPLY, 0.9)


def test_vtoi_noise_gives_the_closed_form_of_a_current_starved_ring(tmp_path, monkeypatch):
    print("V-to-I noise through the starving gains against L = f0^2 S_r / (2 f^2)")
    stand_in = BiasStandIn()
    monkeypatch.setattr(noise.spice, "run", stand_in)
    frequencies, density, gain, devices = noise.bias_noise(str(tmp_path), "header.spice", RING, SUPPLY, 0.9)

    # Weigh gates by half gm over current
    sink_weight = 0.5 * SINK_GM_S / SINK_ID_A
    source_weight = -0.5 * SOURCE_GM_S / SOURCE_ID_A
    assert stand_in.weights == pytest.approx((sink_weight, source_weight), rel=1e-5, abs=0)

    # Check gain and input-referred noise
    expected_gain = sink_weight * SINK_GATE_PER_V - source_weight * SOURCE_GATE_PER_V
    relative = (sink_weight ** 2 * gate_noise(SINK_NOISE, frequencies)
                + source_weight ** 2 * gate_noise(SOURCE_NOISE, frequencies))
    print(f"starving current moves {100 * gain:.1f} %/V, closed form {100 * expected_gain:.1f} %/V")
    assert gain == pytest.approx(expected_gain, rel=1e-5, abs=0)
    assert density == pytest.approx(relative / expected_gain ** 2, rel=1e-5, abs=0)
    assert [name for name, _ in devices] == ["xvtoi.xsink_diode", "xvtoi.xmirror"]

    # Turn it into L(f) as the bench does
    offsets = deck_offsets()
    kvco = gain * FREQUENCY_HZ
    found = budget.frequency_to_phase_noise(kvco ** 2 * budget.log_interpolate(frequencies, density, offsets), offsets)
    expected = FREQUENCY_HZ ** 2 * (sink_weight ** 2 * gate_noise(SINK_NOISE, offsets)
                                    + source_weight ** 2 * gate_noise(SOURCE_NOISE, offsets)) / (2 * offsets ** 2)
    assert found == pytest.approx(expected, rel=2e-3, abs=0)


def test_garbled_vtoi_table_fails(tmp_path, monkeypatch):
    print("a V-to-I noise table with a zero input density fails")

    def garbled(path):
        text = BiasStandIn()(path)
        with open(path) as handle:
            table = re.search(r"^wrdata (\S+) ", handle.read(), flags=re.MULTILINE)
        if table:
            data = numpy.loadtxt(table.group(1))
            data[3, 2] = 0.0
            numpy.savetxt(table.group(1), data)
        return text
    monkeypatch.setattr(noise.spice, "run", garbled)
    with pytest.raises(ValueError):
        noise.bias_noise(str(tmp_path), "header.spice", RING, SUPPLY, 0.9)


# Pump noise through the loop

PUMP_WHITE = 3e-24
PUMP_FLICKER_CORNER_HZ = 1e5
ON_SHARE = 0.012


def pump_density(frequencies):
    return PUMP_WHITE * (1 + PUMP_FLICKER_CORNER_HZ / numpy.asarray(frequencies, dtype=float))


def pump_stand_in(path):
    """Stand-in for ngspice on the pump noise deck: white plus flicker current into vcp."""
    with open(path) as handle:
        table = re.search(r"^wrdata (\S+) onoise_spectrum$", handle.read(), flags=re.MULTILINE).group(1)
    numpy.savetxt(table, numpy.column_stack([DECK_FREQUENCIES, numpy.sqrt(pump_density(DECK_FREQUENCIES))]))
    return ""


def pump_noise_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(noise.spice, "run", pump_stand_in)
    return noise.pump_noise(str(tmp_path), str(header), str(netlist), SUPPLY, 22, 0.87)


def test_pump_noise_far_below_the_bandwidth(tmp_path, monkeypatch):
    print("pump noise from 1 to 10 kHz against L = share S_i (2 pi N / Icp)^2 / 2")
    frequencies, density = pump_noise_run(tmp_path, monkeypatch)
    assert density == pytest.approx(pump_density(DECK_FREQUENCIES), rel=1e-6, abs=0)
    unity, _ = loop.crossover(ICP_A, FILTER, KVCO_HZ_PER_V, RATIO, PERIOD_S)
    print(f"loop bandwidth {unity / 1e6:.2f} MHz")

    # Compare where the loop gain exceeds 8000
    offsets = deck_offsets(low=1e3, high=1e4)
    found = budget.pump_phase_noise(offsets, budget.log_interpolate(frequencies, density, offsets), ON_SHARE,
                                    ICP_A, FILTER, KVCO_HZ_PER_V, RATIO, PERIOD_S)
    expected = 0.5 * ON_SHARE * pump_density(offsets) * (2 * math.pi * RATIO / ICP_A) ** 2
    print(f"L at 10 kHz {budget.decibels(found[-1]):.2f} dBc/Hz, "
          f"closed form {budget.decibels(expected[-1]):.2f} dBc/Hz")
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


def test_pump_noise_far_above_the_bandwidth(tmp_path, monkeypatch):
    print("pump noise at 3 and 10 MHz, far above an 18 kHz bandwidth against L = share S_i (Kvco R1 / f)^2 / 2")
    frequencies, density = pump_noise_run(tmp_path, monkeypatch)
    unity, _ = loop.crossover(SLOW_ICP_A, SLOW_FILTER, KVCO_HZ_PER_V, RATIO, PERIOD_S)
    print(f"loop bandwidth {unity / 1e3:.1f} kHz")
    assert unity < 25e3

    # Compare where the filter is R1
    offsets = deck_offsets(low=3e6)
    found = budget.pump_phase_noise(offsets, budget.log_interpolate(frequencies, density, offsets), ON_SHARE,
                                    SLOW_ICP_A, SLOW_FILTER, KVCO_HZ_PER_V, RATIO, PERIOD_S)
    expected = 0.5 * ON_SHARE * pump_density(offsets) * (KVCO_HZ_PER_V * SLOW_FILTER["r1"] / offsets) ** 2
    assert found == pytest.approx(expected, rel=5e-3, abs=0)


def test_missing_pump_noise_table_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(noise.spice, "run", lambda path: "")
    with pytest.raises(ValueError):
        noise.pump_noise(str(tmp_path), str(header), str(netlist), SUPPLY, 22, 0.87)


# Filter resistors through the loop

def test_resistor_noise_far_below_the_bandwidth():
    print("filter resistors at 10 kHz against L = 2 k T R (4 pi^2 N C f / Icp)^2")
    temperature = 398.15
    offsets = numpy.array([1e4, 1.5e4])
    open_loop = budget.open_loop_gain(offsets, ICP_A, FILTER, KVCO_HZ_PER_V, RATIO, PERIOD_S)
    found = budget.resistor_phase_noise(offsets, temperature, FILTER, KVCO_HZ_PER_V, open_loop)

    # Hold vtune by loop action, so the pump must carry the noise current through C1, or C1 and C2 for R3
    for name, capacitance in (("r1", FILTER["c1"]), ("r3", FILTER["c1"] + FILTER["c2"])):
        expected = (2 * BOLTZMANN * temperature * FILTER[name]
                    * (4 * math.pi ** 2 * RATIO * capacitance * offsets / ICP_A) ** 2)
        print(f"{name} at 10 kHz {budget.decibels(found[name][0]):.2f} dBc/Hz, closed form "
              f"{budget.decibels(expected[0]):.2f} dBc/Hz")
        assert found[name] == pytest.approx(expected, rel=2e-3, abs=0)


def test_resistor_noise_far_above_the_bandwidth():
    print("filter resistors at 20 MHz, a thousand times above the bandwidth against L = 2 k T R (Kvco / f)^2")
    temperature = 300.0
    offsets = numpy.array([10e6, 20e6])
    open_loop = budget.open_loop_gain(offsets, SLOW_ICP_A, SLOW_FILTER, KVCO_HZ_PER_V, RATIO, PERIOD_S)
    found = budget.resistor_phase_noise(offsets, temperature, SLOW_FILTER, KVCO_HZ_PER_V, open_loop)

    # Pass each resistor's noise to vtune whole, since C1 is a short there and C2 and C3 are open
    for name in ("r1", "r3"):
        expected = 2 * BOLTZMANN * temperature * SLOW_FILTER[name] * (KVCO_HZ_PER_V / offsets) ** 2
        assert found[name] == pytest.approx(expected, rel=5e-3, abs=0)


# Whole noise bench on stand-in simulations

# Pure flicker at the gates, which log-log interpolation keeps exact
BENCH_SINK_FLICKER = 2e-10
BENCH_SOURCE_FLICKER = 1e-10

# Pump currents and on-time
BENCH_CODE = 22
BENCH_VLOCK = 0.87
BENCH_UP_A = 41e-6
BENCH_DOWN_A = 43e-6
BENCH_ON_S = 300e-12


class BenchStandIn:
    """Stand-in for ngspice on every deck that the noise bench runs after its band choice.

    Each deck is told by its title line. The ring, starving, V-to-I and pump noise decks get
    the answers of the stand-ins above, and the pump currents deck gets up and down currents
    at the lock voltage.
    """

    def __init__(self):
        self.ring = RingNoiseStandIn()
        self.titles = []

    def __call__(self, path):
        with open(path) as handle:
            deck = handle.read()
        title = deck.splitlines()[0]
        self.titles.append(title)
        if title == "* Cindel ring device noise at bias points of the cycle":
            return self.ring(path)
        if title == "* Cindel starving devices' gm over current":
            return operating_point_log()
        if title == "* Cindel V-to-I and bias noise":
            sink = float(re.search(r"^Esink sink_share 0 vbn 0 (\S+)$", deck, flags=re.MULTILINE).group(1))
            source = float(re.search(r"^Esource relative sink_share vbp 0 (\S+)$", deck, flags=re.MULTILINE).group(1))
            output = (sink ** 2 * BENCH_SINK_FLICKER + source ** 2 * BENCH_SOURCE_FLICKER) / DECK_FREQUENCIES
            gain = abs(sink * SINK_GATE_PER_V - source * SOURCE_GATE_PER_V)
            table = re.search(r"^wrdata (\S+) onoise_spectrum", deck, flags=re.MULTILINE).group(1)
            numpy.savetxt(table, numpy.column_stack([DECK_FREQUENCIES, numpy.sqrt(output), numpy.sqrt(output) / gain]))
            return "onoise_total.m.xvtoi.xsink_diode.msky130_fd_pr__nfet_01v8_lvt = 8.0e-05\n"
        if title == "* Cindel pump noise with both sources on":
            table = re.search(r"^wrdata (\S+) onoise_spectrum$", deck, flags=re.MULTILINE).group(1)
            numpy.savetxt(table, numpy.column_stack([DECK_FREQUENCIES, numpy.full(DECK_FREQUENCIES.size,
                                                                                    math.sqrt(PUMP_WHITE))]))
            return ""
        if title == "* Cindel pump currents":
            return (f"up_0_0 = {BENCH_UP_A:.9e}\nup_at_0_0 = {BENCH_VLOCK:.6f}\n"
                    f"down_0_0 = {BENCH_DOWN_A:.9e}\ndown_at_0_0 = {BENCH_VLOCK:.6f}\n")
        raise AssertionError(f"the noise bench ran a deck that the stand-in does not know: {title}")


def bench_sources(offsets):
    """Free-running ring and V-to-I, and each closed-loop source of the bench run, in closed form."""
    icp = 0.5 * (BENCH_UP_A + BENCH_DOWN_A)
    s = 2j * math.pi * offsets
    impedance = loop.filter_impedance(s, **FILTER)
    vco_weight = 1 / numpy.abs(1 + icp * impedance * KVCO_HZ_PER_V * numpy.exp(-s * PERIOD_S / 2) / (RATIO * s)) ** 2

    # Ring and V-to-I inside the loop
    ring_free = expected_ring((math.sqrt(0.0625 + 0.5), 0.25), (math.sqrt(0.0625 + 0.125), 0.25), offsets, True)
    sink_weight = 0.5 * SINK_GM_S / SINK_ID_A
    source_weight = -0.5 * SOURCE_GM_S / SOURCE_ID_A
    gain = sink_weight * SINK_GATE_PER_V - source_weight * SOURCE_GATE_PER_V
    relative = (sink_weight ** 2 * BENCH_SINK_FLICKER + source_weight ** 2 * BENCH_SOURCE_FLICKER) / offsets
    vtoi_free = 0.5 * (KVCO_HZ_PER_V / gain) ** 2 * relative / offsets ** 2

    # Pump and resistors through the filter
    pump = 0.5 * (BENCH_ON_S / PERIOD_S) * PUMP_WHITE * numpy.abs(KVCO_HZ_PER_V * impedance / (1j * offsets)) ** 2
    transfers = budget.filter_transfers(offsets, **FILTER)
    resistors = sum(2 * BOLTZMANN * 398.15 * FILTER[name] * numpy.abs(transfers[name]) ** 2 for name in ("r1", "r3"))
    resistors = resistors * (KVCO_HZ_PER_V / offsets) ** 2
    sources = {"ring": ring_free * vco_weight, "vtoi": vtoi_free * vco_weight, "pump": pump * vco_weight,
               "filter": resistors * vco_weight}
    return ring_free, vtoi_free, sources


def jitter_of(grid, density):
    """rms jitter in seconds of L(f) on a fine log grid, sqrt(2 integral of L df) / (2 pi f0)."""
    return math.sqrt(2 * numpy.trapezoid(density * grid, numpy.log(grid))) / (2 * math.pi * FREQUENCY_HZ)


def bench_figures(text):
    """Figures that the noise bench prints, name to value."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, flags=re.MULTILINE)}


def test_noise_bench_prints_the_closed_form_jitter(tmp_path, monkeypatch, capsys):
    print("noise bench on stand-in simulations against each source's closed form")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("CORNER", "ss"), ("VDD", str(SUPPLY)), ("TEMP", "125"), ("HEADER", str(header)),
                        ("NETLIST", RING), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)

    # Replace the runs before the noise decks
    sensitivity = sensitivity_of(sine(1.0, 0.25), sine(0.5, 0.25))
    sensitivity.update({"capacitance_f": CHARGE_SWING_C / SUPPLY, "kicks": 50, "linearity": 0.01, "aim_error": 0.001, "drift_s": 1e-14, "spread_s": 1e-15,
                        "reference": ring_waves(), "period_s": 1 / FREQUENCY_HZ})
    setting = {"band": 0, "vlock": BENCH_VLOCK, "icp": BENCH_CODE, "curves": {0: None}}
    monkeypatch.setattr(bench.tuning, "choose_band", lambda *arguments, **options: setting)
    monkeypatch.setattr(bench.loop, "local_gain", lambda fits, band, vtune: KVCO_HZ_PER_V)
    monkeypatch.setattr(bench.fits, "measure_filter", lambda *arguments: (dict(FILTER), None))
    monkeypatch.setattr(bench.noise, "ring_sensitivity", lambda *arguments: sensitivity)
    monkeypatch.setattr(bench.pump, "run_offsets", lambda *arguments, **options: "detector waves")
    monkeypatch.setattr(bench.pump, "detector_timing",
                        lambda waves, vdd, cycles: {"reset_s": BENCH_ON_S} if waves == "detector waves" else None)
    stand_in = BenchStandIn()
    monkeypatch.setattr(noise.spice, "run", stand_in)
    assert bench.main() == 0
    figures = bench_figures(capsys.readouterr().out)

    # Compare the table in dB
    with open(tmp_path / "phase_noise.csv") as handle:
        rows = [line.strip().split(",") for line in handle]
    columns = {name: numpy.array([float(row[index]) for row in rows[1:]]) for index, name in enumerate(rows[0])}
    offsets = budget.offsets()
    ring_free, vtoi_free, sources = bench_sources(offsets)
    assert columns["offset_hz"] == pytest.approx(offsets, rel=1e-6, abs=0)
    assert columns["ring_free_dbc"] == pytest.approx(budget.decibels(ring_free), abs=0.01)
    assert columns["vtoi_free_dbc"] == pytest.approx(budget.decibels(vtoi_free), abs=0.01)
    for name, density in sources.items():
        assert columns[f"{name}_dbc"] == pytest.approx(budget.decibels(density), abs=0.01), name

    # Compare printed jitter in ps
    grid = numpy.logspace(math.log10(budget.LOW_HZ), math.log10(budget.HIGH_HZ), 20001)
    _, _, fine = bench_sources(grid)
    shares = {name: jitter_of(grid, density) for name, density in fine.items()}
    total = jitter_of(grid, sum(fine.values()))
    print("jitter in ps, bench against closed form: " + ", ".join(
        f"{name} {figures[f'jitter_{name}_ps']:.3f} {1e12 * value:.3f}" for name, value in shares.items()))
    for name, value in shares.items():
        assert figures[f"jitter_{name}_ps"] == pytest.approx(1e12 * value, rel=2e-3, abs=0.0015), name
    assert figures["jitter_ps"] == pytest.approx(1e12 * total, rel=2e-3, abs=0.0015)

    # Compare ISF and loop figures
    assert figures["isf_rms"] == pytest.approx(0.75, abs=2e-4)
    assert figures["isf_mean"] == pytest.approx(0.25, abs=2e-4)
    assert figures["icp_ua"] == pytest.approx(42.0, abs=0.005)
    assert figures["pump_on_ps"] == pytest.approx(300, abs=0.5)
    assert figures["ring_free_1mhz_dbc"] == pytest.approx(
        budget.decibels(expected_ring((0.75, 0.25), (math.sqrt(0.1875), 0.25), [1e6], True)[0]), abs=0.051)
    assert sorted(set(stand_in.titles)) == sorted(["* Cindel ring device noise at bias points of the cycle",
                                                   "* Cindel starving devices' gm over current",
                                                   "* Cindel V-to-I and bias noise",
                                                   "* Cindel pump noise with both sources on",
                                                   "* Cindel pump currents"])
