"""Ring sensitivity and device noise"""

import os
import re
import sys

import numpy

from cindel import measure, spice, tuning
from model import deck

# Kicked nodes, an inner one for the four inner nodes and an output for the two outputs
INNER_NODE = "ring_p2"
OUTPUT_NODE = "out_p"
INNER_NODES = ("ring_p1", "ring_n1", "ring_p2", "ring_n2")
OUTPUT_NODES = ("out_p", "out_n")
RING_NODES = ("out_p", "ring_p1", "ring_p2", "out_n", "ring_n1", "ring_n2")

# Kick plan: phases a node, cycles from one kick to the next, and the share of them
# that the second, doubled charge repeats
KICK_PHASES = 22
CHECK_PHASES = 3
KICK_SPACING_CYCLES = 3
CHECK_SCALE = 2.0

# Kick 1 fC, about 0.6 % of the inner node's charge swing at fast_high_rc. At the kicked node's own
# crossing the shift per charge falls as the charge grows, and there the doubled charge departed
# from the first by 3.3 % of the ISF's peak with 2 fC and by 2.1 % with 1 fC (design runs of the
# kicks at fast_high_rc, band 1 at 0.834 V).
KICK_CHARGE_C = 1e-15

# Trapezoid kick of 5 ps edges and a 10 ps top, short against a 900 ps cycle
KICK_EDGE_S = 5e-12
KICK_TOP_S = 10e-12

# Start: settle the V-to-I and ring, then run unkicked cycles as the timing reference
SETTLE_S = 15e-9
LEAD_CYCLES = 2

# Refuse an ISF whose doubled-charge kicks depart from the first charge's curve by more than
# 5 % of its peak, since a figure from kicks that are not small is not an estimate. The first
# charge then sits about as far from the small-kick limit, and the ring's jitter follows its
# ISF in proportion.
LINEARITY_LIMIT = 0.05

# Crossings dropped from twice the pulse's lead before a kick's centre
KICK_LEAD_S = 2 * (KICK_EDGE_S + 0.5 * KICK_TOP_S)

# Crossings dropped for this many cycles after a kick, while its amplitude disturbance dies
# away, and the least gap between kicks, which leaves every stretch settled crossings
SKIP_CYCLES = 1.5
LEAST_GAP_CYCLES = 2.5

# Trap integration at 200 steps a cycle, as jitter work needs
STEPS_PER_CYCLE = 200

# Noise frequencies of the device decks, from flicker to thermal
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
NOISE_POINTS_PER_DECADE = 2

# Bias points of the cycle for .noise
BIAS_PHASES = 24

# Band of the ring's per-device flicker summary, far below the flicker corner
FLICKER_LOW_HZ = 1e3
FLICKER_HIGH_HZ = 1e4

# Band of the V-to-I's per-device summary, where its noise weighs most in the loop
SUMMARY_LOW_HZ = 1e5
SUMMARY_HIGH_HZ = 1e6


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Netlist surgery

def subcircuit_lines(netlist, name):
    """Lines of one .subckt in a netlist file, from its header to its .ends."""
    if not os.path.isfile(netlist):
        raise ValueError(f"no netlist {netlist}")
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"netlist {netlist} has no complete subcircuit {name}")


def exposed_ring(netlist, name, nodes):
    """The ring subcircuit renamed, with inner nodes added to its ports."""
    lines = subcircuit_lines(netlist, "ring")
    body = "\n".join(lines[1:])
    for node in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", body):
            raise ValueError(f"ring subcircuit has no node {node}")
    words = lines[0].split()
    return [" ".join([words[0], name] + words[2:] + list(nodes))] + lines[1:]


def kicked_cell_lines(wires):
    """The loaded oscillator cell of the tuning runs with the inner kicked node as a port."""
    lines = tuning.cell_lines(wires)
    result = []
    for line in lines:
        if line.startswith(".subckt tuning_cell "):
            line = line.replace(".subckt tuning_cell ", ".subckt kicked_cell ", 1) + " kicked"
        elif line.startswith("Xring ") and line.endswith(" ring"):
            line = line[:-len(" ring")] + " kicked ring_kicked"
        elif line.startswith(".ends tuning_cell"):
            line = ".ends kicked_cell"
        result.append(line)
    if sum(1 for line in result if "kicked" in line) != 3:
        raise ValueError("the tuning cell's ring line or header has changed, so no node can be kicked")
    return result


# Kick plan and deck

def kick_plan(rises):
    """Time, node and charge of every kick, phases spread over the cycle.

    rises gives each kicked node's rising crossings in the unkicked run, so that every
    kick lands at its phase even while the ring's period drifts. The first charge visits
    KICK_PHASES phases of each node, alternating between the two nodes. The doubled
    charge then repeats CHECK_PHASES of those phases on each.
    """
    plan = []
    phases = numpy.arange(KICK_PHASES) / KICK_PHASES
    check = phases[::KICK_PHASES // CHECK_PHASES][:CHECK_PHASES]
    schedule = [(phase, KICK_CHARGE_C) for phase in phases] + [(phase, CHECK_SCALE * KICK_CHARGE_C) for phase in check]
    cycle = LEAD_CYCLES - KICK_SPACING_CYCLES
    previous = -numpy.inf
    for phase, charge in schedule:
        for node in (INNER_NODE, OUTPUT_NODE):
            edges = numpy.asarray(rises[node], dtype=float)
            edges = edges[edges > SETTLE_S]
            cycle += KICK_SPACING_CYCLES

            # Wait a cycle more where the two nodes' edges would bring kicks too close
            while True:
                if cycle + 1 >= edges.size:
                    raise ValueError(f"the unkicked run has too few cycles of {node} for kick {len(plan)}")
                period = edges[cycle + 1] - edges[cycle]
                time = edges[cycle] + phase * period
                if time - previous >= LEAST_GAP_CYCLES * period:
                    break
                cycle += 1
            plan.append({"time_s": float(time), "node": node, "charge_c": charge, "phase": float(phase)})
            previous = time
    return plan


def kick_cycles():
    """Cycles after the settling that the kicked run needs at most, the unkicked one too."""
    slots = 2 * (KICK_PHASES + CHECK_PHASES)
    return LEAD_CYCLES + slots * KICK_SPACING_CYCLES + slots // 2 + 4


def kick_wave(plan, node):
    """PWL text of a node's trapezoid current kicks, each carrying its charge."""
    points = [(0.0, 0.0)]
    for kick in plan:
        if kick["node"] != node:
            continue
        height = kick["charge_c"] / (KICK_TOP_S + KICK_EDGE_S)
        start = kick["time_s"] - 0.5 * KICK_TOP_S - KICK_EDGE_S
        points += [(start, 0.0), (start + KICK_EDGE_S, height), (start + KICK_EDGE_S + KICK_TOP_S, height),
                   (start + 2 * KICK_EDGE_S + KICK_TOP_S, 0.0)]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def kick_probes():
    """Saved nodes: the six ring nodes and the two starving gates."""
    inner = [f"v(xcell.xring.{node})" for node in INNER_NODES if node != INNER_NODE]
    return ["v(out_p)", "v(out_n)", "v(kicked)"] + inner + ["v(xcell.vbp)", "v(xcell.vbn)"]


def probe_names():
    """Ring node to its column in the kick table."""
    names = {"out_p": "v(out_p)", "out_n": "v(out_n)", INNER_NODE: "v(kicked)"}
    names.update({node: f"v(xcell.xring.{node})" for node in INNER_NODES if node != INNER_NODE})
    return names


def kick_deck(path, header, netlist, band, vtune, supply, frequency_hz, plan, stop_s):
    """Loaded oscillator at one band and vtune, with current kicks into two ring nodes."""
    table = os.path.splitext(path)[0] + ".txt"
    wires = tuning.assembly_wires()
    lines = ["* Cindel ring sensitivity from charge kicks"] + tuning.include_lines(header, netlist) + [""]
    lines += exposed_ring(netlist, "ring_kicked", [INNER_NODE]) + [""]
    lines += kicked_cell_lines(wires)

    # Power the bias, oscillator and clock buffer apart
    lines += [
        f"Vsupply vdd 0 {supply:.4f}",
        f"Vosc vdd_osc 0 {supply:.4f}",
        f"Vclock vdd_clock 0 {supply:.4f}",
    ]
    lines += tuning.source_lines("en", "en", f"{supply:.4f}")
    lines += ["Xbias vdd 0 en vmid ibias_n ibias_p iref bias", "Rpump_input iref 0 1k $ pump reference input"]
    lines += [f"Cw_{net} {net} 0 {wires[net]} $ wire as in the whole PLL" for net in tuning.BIAS_WIRES]

    # Hold vtune and the band
    lines += ["", f"* band {band} at vtune {vtune:.4f} V"]
    lines += tuning.source_lines("tune", "tune", f"{vtune:.5f}")
    lines += tuning.band_sources(band, supply)
    lines.append("Xcell vdd 0 tune vmid ibias_n band_3 band_2 band_1 band_0 out_p out_n clk_out vdd_osc vdd_clock "
                 "kicked kicked_cell")

    # Kick the two nodes
    if plan:
        lines += ["", "* charge kicks"]
        lines += [f"Ikick_inner 0 kicked pwl({kick_wave(plan, INNER_NODE)})",
                  f"Ikick_output 0 out_p pwl({kick_wave(plan, OUTPUT_NODE)})"]

    # Start the ring from out of its metastable point
    lines += ["", f".ic v(out_p)={supply:.3f} v(out_n)=0"]
    step = 1.0 / (STEPS_PER_CYCLE * frequency_hz)
    lines += spice.transient_control(" ".join(kick_probes()), step, stop_s, table)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


# Timing shifts

def crossing_series(waves, supply, names):
    """Rising and falling mid-swing crossings of each saved ring node, {(node, edge): times}."""
    series = {}
    for node, column in names.items():
        if column not in waves:
            raise ValueError(f"kick table has no {column}")
        for edge in ("rise", "fall"):
            series[(node, edge)] = measure.crossings(waves["time"], waves[column], 0.5 * supply, edge)
    return series


def kick_offsets(kicked, reference, kick_times, period_s, skip=SKIP_CYCLES):
    """Offset of the kicked run's crossings from the unkicked run's in each stretch between kicks.

    Every crossing of the kicked run is compared with the same crossing of the reference
    run. Crossings within skip cycles after each kick are left out while the kick's
    disturbance dies away, and the rest, up to the next kick, give the offset that
    the kicks so far have left. A later crossing is positive. Returns the mean offset of
    each stretch, the first one before any kick, and the spread of the offsets within
    each stretch, a measure of the numerical noise.
    """
    kick_times = numpy.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or numpy.any(numpy.diff(kick_times) <= 0):
        raise ValueError("kick times must be given and rise")
    if set(kicked) != set(reference):
        raise ValueError("the kicked and unkicked runs do not hold the same crossing series")
    offsets = [[] for _ in range(kick_times.size + 1)]
    for key, times in kicked.items():
        times = numpy.asarray(times, dtype=float)
        base = numpy.asarray(reference[key], dtype=float)
        count = min(times.size, base.size)
        if count < 2:
            raise ValueError(f"crossing series {key} is empty")
        difference = times[:count] - base[:count]
        if numpy.any(numpy.abs(difference) > 0.25 * period_s):
            raise ValueError(f"crossings of {key} moved by more than a quarter cycle, so the kicks are too large")

        # Sort each crossing into the stretch after the kicks before it
        stretch = numpy.searchsorted(kick_times, times[:count])
        settled = numpy.ones(count, dtype=bool)
        later = stretch > 0
        settled[later] = times[:count][later] - kick_times[stretch[later] - 1] > skip * period_s

        # Drop a crossing that the next kick's pulse already reaches, since a kick aimed at a
        # crossing moves that crossing itself
        sooner = stretch < kick_times.size
        settled[sooner] &= kick_times[stretch[sooner]] - times[:count][sooner] > KICK_LEAD_S
        for index in range(kick_times.size + 1):
            chosen = numpy.nonzero((stretch == index) & settled)[0]
            offsets[index] += list(difference[chosen])
    if any(len(values) == 0 for values in offsets):
        raise ValueError("a stretch between kicks holds no settled crossing")
    means = numpy.array([numpy.mean(values) for values in offsets])
    spread = max(float(numpy.std(values)) for values in offsets)
    if abs(means[0]) > 10 * max(spread, 1e-15):
        raise ValueError("the two runs differ before the first kick, so they are not the same oscillator")
    return means, spread


def timing_shifts(kicked, reference, kick_times, period_s, skip=SKIP_CYCLES):
    """Timing shift that each kick adds to the crossings after it, against the unkicked run.

    A kick that delays the ring gives a positive shift. Returns the shifts and the spread
    of the offsets within each stretch (see kick_offsets).
    """
    means, spread = kick_offsets(kicked, reference, kick_times, period_s, skip)
    return numpy.diff(means), spread


def predicted_offsets(plan, kicked, reference, period_s):
    """Offset that the kicks before each one will leave once every kick lands on its aimed phase.

    kicked is the crossing series of a first run of plan. Each node's ISF from that run,
    read around the cycle at each kick's aimed phase, gives the shift that the kick will add
    there. Returns one offset a stretch, the first zero.
    """
    found = node_sensitivities(reference, kicked, plan, period_s)
    predicted = numpy.full(len(plan), numpy.nan)
    for label, node in (("inner", INNER_NODE), ("output", OUTPUT_NODE)):
        chosen = [index for index, kick in enumerate(plan) if kick["node"] == node]
        aims = numpy.array([plan[index]["phase"] for index in chosen])
        charges = numpy.array([plan[index]["charge_c"] for index in chosen])
        predicted[chosen] = numpy.interp(aims, *found[label], period=1.0) * charges
    return numpy.concatenate(([0.0], numpy.cumsum(predicted)))


def aimed_plan(plan, offsets):
    """The kick plan with each kick moved by the offset that the kicks before it leave.

    A kick is aimed at a phase of the unkicked run's crossings, but the kicks before it
    have moved the kicked ring by the sum of their shifts. At fast_high_rc those sums
    reached 42 ps, so the last kicks landed up to 0.037 cycles early. offsets holds one
    offset a stretch, one more than the kicks (kick_offsets or predicted_offsets).
    """
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.shape != (len(plan) + 1,) or not numpy.all(numpy.isfinite(offsets)):
        raise ValueError(f"{offsets.size} stretch offsets do not fit a plan of {len(plan)} kicks")
    aimed = [dict(kick, time_s=kick["time_s"] + float(offsets[index] - offsets[0])) for index, kick in enumerate(plan)]
    if numpy.any(numpy.diff([kick["time_s"] for kick in aimed]) <= 0):
        raise ValueError("the aimed kicks do not follow one another")
    return aimed


def kick_phases(series_rise, kick_times, period_s):
    """Phase of each kick in cycles after the last rising crossing of the kicked node."""
    rises = numpy.asarray(series_rise, dtype=float)
    phases = []
    for time in kick_times:
        earlier = rises[rises < time]
        if earlier.size == 0:
            raise ValueError(f"no rising crossing of the kicked node before the kick at {time:g} s")
        phases.append(((time - earlier[-1]) / period_s) % 1.0)
    return numpy.array(phases)


def sensitivity(phases, shifts, charges):
    """Sorted phases and the timing shift per unit charge at each, in s/C."""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(shifts, dtype=float) / numpy.asarray(charges, dtype=float)
    order = numpy.argsort(phases)
    return phases[order], values[order]


def doubled_charge_check(phases, shifts, charges, first_charge=KICK_CHARGE_C):
    """ISF of one node from its first-charge kicks, and how far its doubled-charge kicks depart from it.

    Returns the first charge's (phases, h) and the largest difference of a doubled kick's
    h from that curve at the same phase, over the curve's peak.
    """
    phases = numpy.asarray(phases, dtype=float)
    shifts = numpy.asarray(shifts, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if not (phases.shape == shifts.shape == charges.shape) or phases.ndim != 1:
        raise ValueError("each kick needs a phase, a shift and a charge")
    if not (numpy.all(numpy.isfinite(phases)) and numpy.all(numpy.isfinite(shifts)) and numpy.all(charges > 0)):
        raise ValueError("a kick's phase, shift or charge is not a number")
    first = numpy.isclose(charges, first_charge, rtol=1e-6, atol=0)
    if numpy.count_nonzero(first) < 2 or first.all():
        raise ValueError("the kicks do not hold both charges")
    curve = sensitivity(phases[first], shifts[first], charges[first])
    peak = float(numpy.max(numpy.abs(curve[1])))
    if not peak > 0:
        raise ValueError("the first charge's kicks moved no crossing")
    doubled = sensitivity(phases[~first], shifts[~first], charges[~first])
    expected = numpy.interp(doubled[0], *curve, period=1.0)
    return curve, float(numpy.max(numpy.abs(doubled[1] - expected)) / peak)


def check_linearity(deviation, limit=LINEARITY_LIMIT):
    """Refuse a doubled-charge check that is not a number or that exceeds the limit (see LINEARITY_LIMIT)."""
    if not (isinstance(deviation, (int, float)) and numpy.isfinite(deviation) and deviation >= 0):
        raise ValueError(f"doubled-charge check {deviation!r} is not a share")
    if deviation > limit:
        raise RuntimeError(f"the doubled charge departs from the first charge's ISF by {100 * deviation:.1f} % of "
                           f"its peak, more than {100 * limit:g} %, so the kicks are not small and the ISF is no "
                           "estimate")
    return deviation


def node_capacitance(kicked, reference, column, kicks, flat_share=0.1):
    """Median capacitance of a kicked node, charge over the voltage step it leaves at the pulse's end.

    Only kicks where the unkicked node sits flat count, below flat_share of its steepest
    slope, since on an edge the kick's own timing shift swamps the step. The figure serves
    only to express the kick as a share of the node's charge swing.
    """
    time, voltage = reference["time"], reference[column]
    slopes = numpy.gradient(voltage, time)
    limit = flat_share * numpy.max(numpy.abs(slopes))
    estimates = []
    for kick in kicks:
        end = kick["time_s"] + 0.5 * KICK_TOP_S + KICK_EDGE_S
        if abs(numpy.interp(end, time, slopes)) > limit:
            continue
        step = numpy.interp(end, kicked["time"], kicked[column]) - numpy.interp(end, time, voltage)
        if step > 0:
            estimates.append(kick["charge_c"] / step)
    if len(estimates) < 2:
        raise ValueError(f"too few kicks on {column} where it sits flat to read its capacitance")
    return float(numpy.median(estimates))


# Device noise at the cycle's bias points

def bias_points(waves, names, supply, period_s, count):
    """Ring node and starving gate voltages at count times spread over the last whole cycle.

    Returns the sample times, {column: voltages} and each ring node's phase at each time, in
    cycles after its own last rising crossing.
    """
    time = waves["time"]
    reference = measure.crossings(time, waves[names[INNER_NODE]], 0.5 * supply, "rise")
    if reference.size < 3:
        raise ValueError("the unkicked run has too few cycles to sample")
    start, stop = reference[-3], reference[-2]
    samples = start + (stop - start) * numpy.arange(count) / count
    columns = list(names.values()) + ["v(xcell.vbp)", "v(xcell.vbn)"]
    voltages = {}
    for column in columns:
        if column not in waves:
            raise ValueError(f"unkicked table has no {column}")
        voltages[column] = numpy.interp(samples, time, waves[column])
    phases = {}
    for node, column in names.items():
        rises = measure.crossings(time, waves[column], 0.5 * supply, "rise")
        phases[node] = kick_phases(rises, samples, stop - start)
    return samples, voltages, phases


def ring_noise_deck(path, header, netlist, band, supply, names, voltages, folder):
    """The ring with every node held at each bias point, .noise of the current into each node.

    Each node is held through a zero-volt sense source, and a unit-gain current-controlled
    source turns the current into an output voltage. After each bias point a summary run
    on the sum of the six currents lists each device's flicker. The default solver is used,
    because KLU breaks .noise.
    """
    count = len(next(iter(voltages.values())))
    held = list(RING_NODES)
    lines = ["* Cindel ring device noise at bias points of the cycle"] + tuning.include_lines(header, netlist) + [""]
    lines += exposed_ring(netlist, "ring_held", list(INNER_NODES)) + [""]

    # Hold supply, gates and band
    lines += [f"Vosc vdd_osc 0 {supply:.4f}",
              f"Vvbp vbp 0 {voltages['v(xcell.vbp)'][0]:.6f} ac 1",
              f"Vvbn vbn 0 {voltages['v(xcell.vbn)'][0]:.6f}"]
    for bit, level in zip((3, 2, 1, 0), tuning.band_bits(band)):
        lines.append(f"Vband{bit} band{bit} 0 {supply if level else 0.0:.4f}")

    # Hold each ring node and sense its current
    for node in held:
        column = names[node]
        lines += [f"Vhold_{node} hold_{node} 0 {voltages[column][0]:.6f}",
                  f"Vsense_{node} hold_{node} {node} 0",
                  f"Hsense_{node} sense_{node} 0 Vsense_{node} 1"]

    # Sum the six node currents for the per-device flicker summary
    lines.append("Bsum sense_sum 0 v = " + " + ".join(f"v(sense_{node})" for node in held))
    lines.append("Xring vdd_osc 0 vbp vbn band3 band2 band1 band0 out_p out_n "
                 + " ".join(INNER_NODES) + " ring_held")

    # Run .noise of every node at every bias point
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=9"]
    analysis = 0
    tables = {}
    for point in range(count):
        lines += [f"alter vvbp dc = {voltages['v(xcell.vbp)'][point]:.6f}",
                  f"alter vvbn dc = {voltages['v(xcell.vbn)'][point]:.6f}"]
        lines += [f"alter vhold_{node} dc = {voltages[names[node]][point]:.6f}" for node in held]
        for node in held:
            analysis += 1
            table = os.path.join(folder, f"ring_noise_{node}_{point}.txt")
            tables[(node, point)] = table
            lines += [f"noise v(sense_{node}) vvbp dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                      f"setplot noise{2 * analysis - 1}",
                      f"wrdata {table} onoise_spectrum"]

        # Summarise each device's flicker in the low band, where flicker alone counts
        analysis += 1
        lines += [f"noise v(sense_sum) vvbp dec 1 {FLICKER_LOW_HZ:g} {FLICKER_HIGH_HZ:g} 1",
                  f"setplot noise{2 * analysis}", f"echo flicker summary {point}", "print all"]
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return tables


def device_nodes(netlist):
    """Ring node that each ring device's channel current reaches, {instance: node}.

    A device's drain and source are followed through the internal nodes of its stack and
    band until a ring node is met, never through a supply, a starving gate or a band line.
    A gate capacitor counts as joined to the net at its gate.
    """
    lines = subcircuit_lines(netlist, "ring")
    ports = lines[0].split()[2:]
    stops = {ports[0].lower(), ports[1].lower(), ports[2].lower(), ports[3].lower()} | {word.lower() for word in ports[4:8]}
    devices = {}
    for line in lines[1:]:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("x"):
            terminals = words[1:3] if "cap_mim" in line else [words[1], words[3]]

            # Take a gate capacitor, drain tied to source, as joined through its gate
            if terminals[0] == terminals[1]:
                terminals = [words[1], words[2]]
            devices[words[0].lower()] = [word.lower() for word in terminals]
    result = {}
    for name, terminals in devices.items():
        seen, frontier = set(), list(terminals)
        while frontier:
            net = frontier.pop()
            if net in seen or net in stops:
                continue
            seen.add(net)
            if net in RING_NODES:
                result[name] = net
                break
            frontier += [other for device in devices.values() if net in device for other in device]
    return result


def flicker_shares(log_text, count, nodes):
    """Each device's share of its node's flicker at every bias point, {node: {device: shares}}.

    The summary after each "flicker summary" line lists every device's flicker (its 1overf
    generator) integrated over the low band at the summed output.
    """
    blocks = re.split(r"^flicker summary (\d+)\s*$", log_text, flags=re.MULTILINE)
    powers = {}
    pattern = re.compile(r"^onoise_total\.m\.xring\.(\w+)\.\w+\.1overf\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    for index in range(1, len(blocks) - 1, 2):
        point = int(blocks[index])
        for device, value in pattern.findall(blocks[index + 1]):
            powers.setdefault(device, numpy.zeros(count))[point] = float(value) ** 2
    if len(blocks) != 2 * count + 1 or not powers:
        raise ValueError(f"the ring noise log holds {len(blocks) // 2} flicker summaries, not {count}")
    unknown = [device for device in powers if device not in nodes]
    if unknown:
        raise ValueError(f"ring devices {' '.join(unknown)} reach no ring node")
    result = {}
    for node in RING_NODES:
        members = {device: values for device, values in powers.items() if nodes[device] == node}
        total = sum(members.values())
        if not members or numpy.any(total <= 0):
            raise ValueError(f"no device gives flicker at {node} at some bias point")
        result[node] = {device: values / total for device, values in members.items()}
    return result


def noise_table(path):
    """Frequencies and output noise density (per root hertz) of one wrdata noise table."""
    if not os.path.isfile(path):
        raise ValueError(f"no noise table {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words[:2]])
            except ValueError:
                continue
    data = numpy.array(rows)
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != 2:
        raise ValueError(f"noise table {path} holds too few rows")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(data[:, 1] < 0) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"noise table {path} holds a value that is not a noise density")
    return data[:, 0], data[:, 1]


# V-to-I and bias noise

def starving_devices(netlist):
    """Instance lines of the ring's starving devices, those whose gate is vbp or vbn."""
    devices = []
    for line in subcircuit_lines(netlist, "ring")[1:]:
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2].lower() in ("vbp", "vbn"):
            devices.append(words)
    kinds = {words[2].lower() for words in devices}
    if kinds != {"vbp", "vbn"}:
        raise ValueError("the ring has no starving devices on both vbp and vbn")
    return devices


def gate_load_lines(netlist, supply):
    """Copies of the ring's starving devices, drains held at mid-supply, as the gate load of vbp and vbn.

    Their drain noise goes into the held drains, so only their gate load reaches vbp and vbn.
    The first copy on each gate is named load_vbn or load_vbp for its operating point.
    """
    lines = [f"Vdrain drain 0 {0.5 * supply:.4f}"]
    named = set()
    for index, words in enumerate(starving_devices(netlist)):
        gate = words[2].lower()
        name = f"Xload_{gate}" if gate not in named else f"Xload_{index}"
        named.add(gate)
        bulk = "0" if gate == "vbn" else "vdd"
        source = "0" if gate == "vbn" else "vdd"
        lines.append(" ".join([name, "drain", gate, source, bulk] + words[5:]))
    return lines


def bias_deck_lines(header, netlist, supply, vtune, title):
    """Bias and V-to-I with vtune held, the ring's gate load on vbp and vbn."""
    wires = tuning.assembly_wires()
    lines = [f"* Cindel {title}"] + tuning.include_lines(header, netlist) + [""]
    lines += [f"Vsupply vdd 0 {supply:.4f}"]
    lines += tuning.source_lines("en", "en", f"{supply:.4f}")
    lines += ["Xbias vdd 0 en vmid ibias_n ibias_p iref bias", "Rpump_input iref 0 1k $ pump reference input"]
    lines += [f"Cw_{net} {net} 0 {wires[net]} $ wire as in the whole PLL" for net in tuning.BIAS_WIRES]
    lines += [f"Vtune tune 0 dc {vtune:.5f} ac 1",
              "Xvtoi vdd 0 tune vmid ibias_n vbp vbn vtoi",
              f"Cw_vbp vbp 0 {wires['vbp']}", f"Cw_vbn vbn 0 {wires['vbn']}"]
    return lines + gate_load_lines(netlist, supply)


def starving_gain_deck(path, header, netlist, supply, vtune):
    """Operating point of the starving copies: gm and drain current on each gate."""
    lines = bias_deck_lines(header, netlist, supply, vtune, "starving devices' gm over current")
    lines += ["", ".control", "set num_threads=1", "option numdgt=9", "op"]

    # Take each gate's model from the ring's first starving device on it, since the kit names the inner device after it
    models = {words[2].lower(): words[5].lower() for words in reversed(starving_devices(netlist))}
    for gate in ("vbn", "vbp"):
        device = f"@m.xload_{gate}.m{models[gate]}"
        lines += [f"let gm_{gate} = {device}[gm]", f"let id_{gate} = {device}[id]",
                  f"print gm_{gate} id_{gate}"]
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def starving_gains(folder, header, netlist, supply, vtune):
    """gm over drain current of the ring's sink and source at the V-to-I's bias, per volt."""
    path = os.path.join(folder, "noise_starving.spice")
    starving_gain_deck(path, header, netlist, supply, vtune)
    text = spice.run(path)
    gains = {}
    for gate in ("vbn", "vbp"):
        gm = spice.measured(text, f"gm_{gate}")
        current = abs(spice.measured(text, f"id_{gate}"))
        if not (gm > 0 and current > 0):
            raise RuntimeError(f"starving device on {gate} has gm {gm:g} S and current {current:g} A")
        gains[gate] = gm / current
    return gains


def bias_noise_deck(path, header, netlist, supply, vtune, gains):
    """.noise of the ring's relative current change, half sink and half source, referred to vtune.

    The ring's frequency follows its starving current, and a stage charges through its
    source and discharges through its sink, so each carries half the weight.
    """
    table = os.path.splitext(path)[0] + ".txt"
    lines = bias_deck_lines(header, netlist, supply, vtune, "V-to-I and bias noise")
    lines += [f"Esink sink_share 0 vbn 0 {0.5 * gains['vbn']:.6g}",
              f"Esource relative sink_share vbp 0 {-0.5 * gains['vbp']:.6g}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=9",
              f"noise v(relative) vtune dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
              "setplot noise1", f"wrdata {table} onoise_spectrum inoise_spectrum",
              f"noise v(relative) vtune dec 1 {SUMMARY_LOW_HZ:g} {SUMMARY_HIGH_HZ:g} 1",
              "setplot noise4", "print all", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def device_shares(log_text, count=4):
    """The devices that give most of the integrated output noise, with their share of its power."""
    pattern = re.compile(r"^onoise_total\.m\.([\w.]+?)\.msky130\w*\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    powers = {}
    for name, value in pattern.findall(log_text):
        powers[name] = powers.get(name, 0.0) + float(value) ** 2
    total = sum(powers.values())
    if not powers or total <= 0:
        raise ValueError("the noise summary lists no device")
    ranked = sorted(powers.items(), key=lambda item: -item[1])[:count]
    return [(name, value / total) for name, value in ranked]


# Pump noise

def pump_noise_deck(path, header, netlist, supply, code, vcp):
    """Bias and pump with up and down both on and vcp held, .noise of the current into vcp."""
    from cindel import pump

    table = os.path.splitext(path)[0] + ".txt"
    lines = ["* Cindel pump noise with both sources on"] + pump.include_lines(header, netlist) + [""]
    lines += pump.static_lines(code)
    lines += ["xbias vdd 0 en vmid ibias_n ibias_p iref_cp bias",
              "xcp vdd 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp ibias_n vcp cp"]
    for name, level in (("up", "{vdd}"), ("upb", 0), ("dn", "{vdd}"), ("dnb", 0)):
        lines += deck.static_input(name, level)
    lines += pump.wire_lines("static")
    lines += [f"vhold vcp_hold 0 dc {vcp:.5f} ac 1", "vsense vcp_hold vcp 0", "hsense sense 0 vsense 1"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=9",
              f"noise v(sense) vhold dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
              "setplot noise1", f"wrdata {table} onoise_spectrum", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


# White floor and flicker

# Read the white floor from 10 MHz to 300 MHz, above most flicker and below the rise
# near 10 GHz that the device's gate network gives with every terminal held
WHITE_LOW_HZ = 1e7
WHITE_HIGH_HZ = 3e8


def split_density(frequencies, density):
    """White floor B and flicker F(f) = S(f) - B of a current density S in A^2/Hz.

    The flicker's power law is taken from the two lowest frequencies and removed from the
    floor band before its median is read.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.size < 4 or numpy.any(density <= 0):
        raise ValueError("a noise density needs at least four positive points")
    slope = -numpy.log(density[1] / density[0]) / numpy.log(frequencies[1] / frequencies[0])
    flicker_model = density[0] * (frequencies / frequencies[0]) ** (-max(slope, 0.0))
    band = (frequencies >= WHITE_LOW_HZ) & (frequencies <= WHITE_HIGH_HZ)
    if not numpy.any(band):
        raise ValueError("the noise run has no point in the white band")
    white = float(numpy.median(numpy.maximum(density[band] - flicker_model[band], 0.0)))
    if white <= 0:
        white = float(numpy.min(density[band]))
    return white, numpy.maximum(density - white, 0.0)


def ring_noise(tables, count):
    """Each node's white floor and flicker at every bias point, from the ring noise tables.

    Returns the frequencies and {node: (white[count], flicker[count, frequencies])} in A^2/Hz.
    """
    result = {}
    frequencies = None
    for node in RING_NODES:
        whites, flickers = [], []
        for point in range(count):
            values = noise_table(tables[(node, point)])
            if frequencies is None:
                frequencies = values[0]
            elif values[0].shape != frequencies.shape or not numpy.allclose(values[0], frequencies):
                raise ValueError(f"noise table of {node} at point {point} has other frequencies")
            white, flicker = split_density(values[0], values[1] ** 2)
            whites.append(white)
            flickers.append(flicker)
        result[node] = (numpy.array(whites), numpy.array(flickers))
    return frequencies, result


# Runs

def ring_sensitivity(folder, header, netlist, band, vtune, supply, frequency_hz):
    """Impulse sensitivity of the inner and output nodes from an unkicked run and two kicked runs.

    The first kicked run places each kick on the unkicked crossings, and the second moves
    each kick by the offset that the kicks before it leave, so that every kick lands on its
    phase of the kicked ring. Returns {"inner": (phases, h), "output": (phases, h)} with h
    in s/C from the second run, the doubled-charge check as the largest difference from the
    first charge's curve over its peak, the worst miss of a kick's phase, the numerical
    spread of the crossings, the inner node's capacitance, the predicted drift of the
    kicked ring, the unkicked waveforms and the ring's period.
    """
    names = probe_names()
    stop = SETTLE_S + kick_cycles() * 1.05 / frequency_hz

    # Run the ring unkicked for the timing reference and the bias points
    reference_path = os.path.join(folder, "noise_unkicked.spice")
    reference_table = kick_deck(reference_path, header, netlist, band, vtune, supply, frequency_hz, [], stop)
    spice.run(reference_path)
    reference_waves = measure.load_table(reference_table)
    reference = crossing_series(reference_waves, supply, names)
    rises = reference[(INNER_NODE, "rise")]
    period = float(numpy.median(numpy.diff(rises[rises > SETTLE_S])))
    progress(f"ring runs at {1e-6 / period:.2f} MHz unkicked")

    # Kick at phases read from the unkicked crossings
    plan = kick_plan({node: reference[(node, "rise")] for node in (INNER_NODE, OUTPUT_NODE)})
    first_path = os.path.join(folder, "noise_kicked_first.spice")
    first_table = kick_deck(first_path, header, netlist, band, vtune, supply, frequency_hz, plan, stop)
    spice.run(first_path)
    first = crossing_series(measure.load_table(first_table), supply, names)
    offsets = predicted_offsets(plan, first, reference, period)
    progress(f"first kicked run: kicks on their phases will move the ring by {1e12 * offsets[-1]:+.1f} ps in all, "
             f"{1e12 * numpy.max(numpy.abs(offsets)):.1f} ps at most")

    # Kick again, each kick moved by the offset that the kicks before it will leave
    plan = aimed_plan(plan, offsets)
    kicked_path = os.path.join(folder, "noise_kicked.spice")
    kicked_table = kick_deck(kicked_path, header, netlist, band, vtune, supply, frequency_hz, plan, stop)
    spice.run(kicked_path)
    result = analyse_kicks(reference_waves, measure.load_table(kicked_table), plan, supply)
    result.update({"period_s": period, "reference": reference_waves, "drift_s": float(offsets[-1])})
    return result


def node_sensitivities(reference, kicked, plan, period_s):
    """ISF of each kicked node from the crossing series, its doubled-charge check and the kicks' aim.

    Each kick's phase is read on the ring as it ran just before the kick, the unkicked
    crossings moved by the offset that the kicks before it left, since a kick that lands on
    a crossing moves that crossing itself. Returns {"inner": (phases, h), "output": (phases,
    h)} with h in s/C, the worst doubled-charge check, the worst distance of a kick from
    the phase it was aimed at, in cycles, the crossings' spread and the count of kicks.
    """
    times = numpy.array([kick["time_s"] for kick in plan])
    means, spread = kick_offsets(kicked, reference, times, period_s)
    shifts = numpy.diff(means)

    # Sort each node's kicks by phase and charge
    result = {"spread_s": spread, "kicks": len(plan)}
    checks, misses = [], []
    for label, node in (("inner", INNER_NODE), ("output", OUTPUT_NODE)):
        chosen = [index for index, kick in enumerate(plan) if kick["node"] == node]
        if not chosen:
            raise ValueError(f"the plan holds no kick on {node}")
        phases = kick_phases(reference[(node, "rise")], times[chosen] - means[chosen], period_s)
        charges = numpy.array([plan[index]["charge_c"] for index in chosen])
        try:
            result[label], deviation = doubled_charge_check(phases, shifts[chosen], charges)
        except ValueError as error:
            raise ValueError(f"kicks on {node}: {error}") from None
        checks.append(deviation)

        # Measure how far each kick landed from the phase it was aimed at
        aims = numpy.array([plan[index].get("phase", numpy.nan) for index in chosen])
        misses.append(float(numpy.max(numpy.abs((phases - aims + 0.5) % 1.0 - 0.5))))
    result["linearity"] = max(checks)
    result["aim_error"] = max(misses)
    return result


def analyse_kicks(reference_waves, kicked_waves, plan, supply):
    """ISF of each kicked node, its check at the doubled charge, and the inner node's capacitance."""
    names = probe_names()
    reference = crossing_series(reference_waves, supply, names)
    kicked = crossing_series(kicked_waves, supply, names)
    rises = reference[(INNER_NODE, "rise")]
    period = float(numpy.median(numpy.diff(rises[rises > SETTLE_S])))
    result = node_sensitivities(reference, kicked, plan, period)
    result["capacitance_f"] = node_capacitance(kicked_waves, reference_waves, names[INNER_NODE],
                                               [kick for kick in plan if kick["node"] == INNER_NODE])
    return result


def ring_device_noise(folder, header, netlist, band, supply, reference_waves, period_s):
    """Each ring node's white floor and its devices' flicker at BIAS_PHASES points of the unkicked cycle.

    Returns the frequencies, {node: (phases, white, flicker)} with flicker one array a
    device, and the bias voltages.
    """
    names = probe_names()
    _, voltages, phases = bias_points(reference_waves, names, supply, period_s, BIAS_PHASES)
    tables_folder = os.path.join(folder, "noise_ring")
    os.makedirs(tables_folder, exist_ok=True)
    path = os.path.join(folder, "noise_ring.spice")
    tables = ring_noise_deck(path, header, netlist, band, supply, names, voltages, tables_folder)
    text = spice.run(path)
    frequencies, densities = ring_noise(tables, BIAS_PHASES)
    shares = flicker_shares(text, BIAS_PHASES, device_nodes(netlist))

    # Split each node's flicker between its devices, which flicker independently
    result = {}
    for node in RING_NODES:
        white, flicker = densities[node]
        by_device = numpy.array([share[:, None] * flicker for share in shares[node].values()])
        result[node] = (phases[node], white, by_device)
    return frequencies, result, voltages


def bias_noise(folder, header, netlist, supply, vtune):
    """Noise of the V-to-I and bias referred to vtune, V^2/Hz, and the gain it was referred through.

    Returns the frequencies, the input density, the relative ring current change per volt
    of vtune that the starving devices' gm over current give, and the devices that give
    most of the noise from 100 kHz to 1 MHz.
    """
    gains = starving_gains(folder, header, netlist, supply, vtune)
    path = os.path.join(folder, "noise_bias.spice")
    table = bias_noise_deck(path, header, netlist, supply, vtune, gains)
    text = spice.run(path)
    rows = []
    with open(table) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3:
                rows.append([float(word) for word in words])
    data = numpy.array(rows)
    if data.ndim != 2 or data.shape[0] < 3 or not numpy.all(numpy.isfinite(data)) or numpy.any(data[:, 1:] <= 0):
        raise ValueError(f"noise table {table} holds no usable densities")
    return data[:, 0], data[:, 2] ** 2, float(numpy.median(data[:, 1] / data[:, 2])), device_shares(text)


def pump_noise(folder, header, netlist, supply, code, vcp):
    """Current density into vcp with both pump sources on, A^2/Hz."""
    path = os.path.join(folder, "noise_pump.spice")
    table = pump_noise_deck(path, header, netlist, supply, code, vcp)
    spice.run(path)
    frequencies, density = noise_table(table)
    return frequencies, density ** 2
