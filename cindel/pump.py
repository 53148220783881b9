"""Pump and detector measurements"""

import math
import os
import sys

import numpy

from cindel import measure, spice, tuning
from model import deck, parameters

# Nets of bias, detector, pump and filter that carry a wire load in the whole PLL
WIRE_NETS = (
    "ref", "fb", "up", "upb", "dn", "dnb", "near", "vcp", "vmid", "ibias_n", "ibias_p", "iref_cp",
    "preset", "en", "icp4", "icp3", "icp2", "icp1", "icp0",
)

DETECTOR_NETS = ("ref", "fb", "near")

# Gate load of the near flag, the D pin of the logic's first synchroniser flop
NEAR_LOAD_F = 2e-15

# Detector timing runs, offsets in seconds
TIMING_CYCLES = 4
WINDOW_COARSE_S = numpy.arange(-2600, 2601, 400) * 1e-12
WINDOW_STEPS_S = (100e-12, 10e-12)
DETECTOR_CODE = parameters.PUMP_CODE_AT_CENTRE

# Transient print step, largest step and tolerance
# Tighten reltol rather than the largest step, which costs four times the CPU for the same charge.
STEP_S = 5e-12
MAX_STEP_S = 300e-12
RELTOL = 1e-4

# Charge search, offsets in seconds
FIRST_EDGE_S = 7.5e-9
BRACKET_S = 12e-12
SEARCH_ROUNDS = 4

# First round of the search
# Span 40 ps either side of 0 ps, where the mismatch samples of every corner mostly fall.
# A wider span saves second rounds but biases the zero, because a cycle's charge follows the last cycle's offset.
FIRST_GUESS_S = 0.0
FIRST_SPAN_S = 40e-12

# Charge runs, largest step and the run past the last cycle
# Let the quiet part of a cycle take steps up to 1 ns. Against 300 ps the net charge moved by
# less than its own scatter between neighbouring offsets, about 1 ps of offset.
CHARGE_MAX_STEP_S = 1e-9
STOP_MARGIN_S = 1e-9


def progress(text):
    print(text, file=sys.stderr, flush=True)


def code_bits(code):
    """Pump code bits 4 to 0."""
    if not 0 <= code < 32:
        raise ValueError(f"pump code {code} is not a 5-bit code")
    return parameters.bits(code, 5)


def include_lines(header, netlist):
    for path in (header, netlist):
        if not path or not os.path.isfile(path):
            raise ValueError(f"no netlist file {path}")
    return [f".include {header}", f".include {netlist}"]


def wire_lines(steering):
    """Wire capacitors of the whole PLL on the bench's nets."""
    nets = WIRE_NETS if steering == "detector" else [net for net in WIRE_NETS if net not in DETECTOR_NETS]
    wires = tuning.assembly_wires(nets=nets)
    lines = ["* wires as in the whole PLL"]
    lines += [f"cw_{net} {net} 0 {wires[net]}" for net in nets]
    return lines


def static_lines(code):
    """Supply, enable, preset off and pump code through the source impedance."""
    lines = ["* supply and static inputs", "vsupply vdd 0 {vdd}"]
    lines += deck.static_input("en", "{vdd}")
    lines += deck.static_input("preset", 0)
    for index, bit in enumerate(code_bits(code)):
        lines += deck.static_input(f"icp{4 - index}", "{vdd}" if bit else 0)
    return lines


def pwl_points(rises, vdd):
    """Corners of a clock's pulses, crossing mid-swing at each rise and high for half a period."""
    rises = numpy.asarray(rises, dtype=float)
    half = 0.5 * parameters.reference_period()
    edge = parameters.EDGE_S
    if rises.size == 0 or rises[0] < edge or numpy.any(numpy.diff(rises) < half + edge):
        raise ValueError("a clock needs rising edges at least half a period apart")
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 0.5 * edge, 0.0), (rise + 0.5 * edge, vdd),
                   (rise + half - 0.5 * edge, vdd), (rise + half + 0.5 * edge, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def clock_lines(name, rises, vdd):
    """Clock through the source impedance with real edges."""
    return [
        f"v{name} {name}_source 0 pwl({pwl_points(rises, vdd)})",
        f"r{name} {name}_source {name} {parameters.SOURCE_OHM:g}",
    ]


def bench_lines(header, netlist, vdd, code, vcp, ref_rises, fb_rises, title, with_filter):
    """Detector driving the pump from clocks at the given edges, with vcp held."""
    lines = [f"* Cindel {title}"] + include_lines(header, netlist) + [""]
    lines += static_lines(code) + ["", "* reference and feedback"]
    lines += clock_lines("ref", ref_rises, vdd) + clock_lines("fb", fb_rises, vdd)
    lines += [""] + block_lines("detector", with_filter) + [""] + wire_lines("detector")
    lines += ["", "* vcp held by the filter's large capacitor", f"vhold vcp 0 {vcp:.6f}", ""]
    return lines + detector_start()


def block_lines(steering, with_filter=False):
    """Bias and pump, with the detector or static sources steering the pump, or with the switch inputs left to the caller."""
    lines = ["* bias and pump", "xbias vdd 0 en vmid ibias_n ibias_p iref_cp bias",
             "xcp vdd 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp ibias_n vcp cp"]
    if steering == "detector":
        lines += ["", "* detector", "xpfd vdd 0 ref fb up upb dn dnb near pfd",
                  f"cnear_load near 0 {NEAR_LOAD_F:g} $ one flop's D pin in the logic"]
    elif steering == "static":
        lines += ["", "* switch states through the source impedance"]
        for name in ("up", "upb", "dn", "dnb"):
            lines += deck.static_input(name, 0)
    elif steering != "driven":
        raise ValueError(f"steering must be 'detector', 'static' or 'driven', not {steering!r}")
    if with_filter:
        lines += ["", "* filter with its preset switch off", "xlpf vcp vtune vmid preset 0 lpf"]
    return lines


def detector_start():
    """Detector flip-flops clear and disarmed.

    The operating point can leave a flip-flop halfway, so the detector starts as its reset
    leaves it. The pump's own nodes are left to the operating point, because with the
    replica and dummy nodes forced the net charge was still drifting 200 ns later.
    """
    nodes = [
        ("xpfd.ref_state", "0"), ("xpfd.fb_state", "0"), ("xpfd.ref_stateb", "{vdd}"),
        ("xpfd.fb_stateb", "{vdd}"), ("xpfd.ref_ready", "0"), ("xpfd.fb_ready", "0"),
        ("xpfd.ref_readyb", "{vdd}"), ("xpfd.fb_readyb", "{vdd}"),
    ]
    return [".ic " + " ".join(f"v({node})={value}" for node, value in nodes)]


# Pump currents

def sweeps(voltages):
    """One dc sweep of vhold over evenly spaced voltages, else an operating point at each, with the index of each point."""
    steps = numpy.diff(voltages)
    if len(voltages) > 2 and numpy.allclose(steps, steps[0], rtol=1e-6, atol=0) and steps[0] > 0:
        command = f"dc vhold {voltages[0]:.6f} {voltages[-1]:.6f} {steps[0]:.6f}"
        return [([command], [f"[{index}]" for index in range(len(voltages))])]
    return [([f"alter vhold dc = {voltage:.6f}", "op"], [""]) for voltage in voltages]


def currents_deck(path, header, netlist, vdd, codes, voltages):
    """Static pump at every code over held vcp, up alone then down alone."""
    lines = ["* Cindel pump currents"] + include_lines(header, netlist) + [""]
    lines += static_lines(codes[0]) + [""] + block_lines("static") + [""] + wire_lines("static")
    lines += ["", "* vcp held by the filter's large capacitor", "vhold vcp 0 {vdd/2}"]

    # Go straight to gmin stepping, because plain Newton failed at every point of the sweep
    lines += ["", ".option noopiter", ".control", "set num_threads=1", "option numdgt=9"]
    states = {
        "up": ({"vup": vdd, "vupb": 0, "vdn": 0, "vdnb": vdd}, ""),
        "down": ({"vup": 0, "vupb": vdd, "vdn": vdd, "vdnb": 0}, "-"),
    }

    # Sweep vcp in each code and switch state
    for code_index, code in enumerate(codes):
        for index, bit in enumerate(code_bits(code)):
            lines += [f"alter vicp{4 - index} dc = {vdd if bit else 0:g}"]
        for state, (sources, sign) in states.items():
            lines += [f"alter {source} dc = {value:g}" for source, value in sources.items()]
            point = 0
            for commands, indices in sweeps(voltages):
                lines += commands
                for index in indices:
                    name = f"{code_index}_{point}"
                    lines += [f"let {state}_{name} = {sign}i(vhold){index}",
                              f"let {state}_at_{name} = v(vcp){index}",
                              f"print {state}_{name}", f"print {state}_at_{name}"]
                    point += 1
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def measure_currents(folder, header, netlist, vdd, codes, voltages):
    """Up and down pump currents in amps at each code and vtune, {(code, vtune): (up, down)}."""
    codes = [int(code) for code in codes]
    voltages = [float(voltage) for voltage in voltages]
    if not codes or not voltages:
        raise ValueError("pump currents need at least one code and one voltage")
    for code in codes:
        code_bits(code)
    progress(f"pump currents at {len(codes)} codes and {len(voltages)} voltages")

    path = os.path.join(folder, "pump_currents.spice")
    currents_deck(path, header, netlist, vdd, codes, voltages)
    text = spice.run(path)

    # Read each point, positive into vcp for up and out of it for down
    result = {}
    for code_index, code in enumerate(codes):
        for voltage_index, voltage in enumerate(voltages):
            name = f"{code_index}_{voltage_index}"
            up = spice.measured(text, f"up_{name}")
            down = spice.measured(text, f"down_{name}")
            for state in ("up", "down"):
                swept = spice.measured(text, f"{state}_at_{name}")
                if abs(swept - voltage) > 1e-4:
                    raise RuntimeError(f"pump sweep point {name} ran at {swept:.4f} V, not {voltage:.4f} V")
            if code and (up <= 0 or down <= 0):
                raise RuntimeError(f"pump code {code} at {voltage:.3f} V gave up {up:g} A and down {down:g} A")
            result[(code, voltage)] = (up, down)
    return result


# Detector timing

def detector_deck(path, header, netlist, vdd, code, vcp, ref_rises, fb_rises, stop_s, probes):
    """Detector timing run with its probes written to a table."""
    table = os.path.splitext(path)[0] + ".txt"
    lines = bench_lines(header, netlist, vdd, code, vcp, ref_rises, fb_rises, "detector timing", False)
    runs = [f"tran {STEP_S:g} {stop_s:.6e} 0 {MAX_STEP_S:g}", f"wrdata {table} {probes}"]
    lines += spice.transient_control(probes, STEP_S, stop_s, table, f" reltol={RELTOL:g}", runs)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def edge_after(edges, time, limit):
    """First edge at or after time and before time + limit."""
    later = edges[(edges >= time) & (edges < time + limit)]
    if later.size == 0:
        raise RuntimeError(f"no edge within {limit * 1e9:.2f} ns of {time * 1e9:.3f} ns")
    return float(later[0])


def detector_timing(waves, vdd, cycles):
    """Delays of up and dn from their inputs and the width of their pulses, over the given cycles."""
    period = parameters.reference_period()
    half = 0.5 * vdd
    time = waves["time"]
    edges = {}
    for name in ("ref", "fb", "up", "dn"):
        edges[name] = {edge: measure.crossings(time, waves[f"v({name})"], half, edge) for edge in ("rise", "fall")}

    # Pair each cycle's edges
    up_delays, dn_delays, widths = [], [], []
    for cycle in cycles:
        start = FIRST_EDGE_S + cycle * period - 0.25 * period
        ref_rise = edge_after(edges["ref"]["rise"], start, 0.5 * period)
        fb_rise = edge_after(edges["fb"]["rise"], start, 0.5 * period)
        up_rise = edge_after(edges["up"]["rise"], ref_rise, 0.25 * period)
        dn_rise = edge_after(edges["dn"]["rise"], fb_rise, 0.25 * period)
        up_fall = edge_after(edges["up"]["fall"], up_rise, 0.25 * period)
        dn_fall = edge_after(edges["dn"]["fall"], dn_rise, 0.25 * period)
        up_delays.append(up_rise - ref_rise)
        dn_delays.append(dn_rise - fb_rise)
        widths += [up_fall - up_rise, dn_fall - dn_rise]
    return {
        "ref_to_up_s": float(numpy.mean(up_delays)),
        "fb_to_dn_s": float(numpy.mean(dn_delays)),
        "reset_s": float(numpy.mean(widths)),
    }


def near_flags(waves, vdd, count):
    """The near flag of each cycle, read half a period after the cycle's reference edge."""
    period = parameters.reference_period()
    flags = []
    for cycle in range(count):
        sample = FIRST_EDGE_S + (cycle + 0.5) * period
        value = float(numpy.interp(sample, waves["time"], waves["v(near)"]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise RuntimeError(f"near sits at {value:.3f} V in cycle {cycle}")
        flags.append(value > 0.5 * vdd)
    return flags


def window_edges(offsets, flags):
    """The last offsets inside the window on each side and the first outside, as (inside, outside) pairs."""
    offsets = numpy.asarray(offsets, dtype=float)
    flags = numpy.asarray(flags, dtype=bool)
    if offsets.shape != flags.shape or offsets.size < 3 or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("the window needs rising offsets with one flag each")
    inside = numpy.nonzero(flags)[0]
    if inside.size == 0:
        raise RuntimeError("the near flag never rose")
    first, last = inside[0], inside[-1]
    if first == 0 or last == offsets.size - 1:
        raise RuntimeError("the near flag is still high at the end of the offset sweep")
    if not numpy.all(flags[first:last + 1]):
        raise RuntimeError("the near flag drops inside its window")
    return (offsets[first], offsets[first - 1]), (offsets[last], offsets[last + 1])


def side_points(inside, outside, step):
    """Offsets strictly between a side's last inside and first outside offsets, a step apart, rising."""
    count = int(round(abs(outside - inside) / step))
    if count < 1 or not math.isclose(count * step, abs(outside - inside), rel_tol=1e-6):
        raise ValueError(f"{step * 1e12:g} ps steps do not divide {inside * 1e12:g} to {outside * 1e12:g} ps")
    return numpy.linspace(min(inside, outside), max(inside, outside), count + 1)[1:-1]


def narrowed(inside, outside, points, flags):
    """A side's new last inside and first outside offsets, from the flags at points between them."""
    if len(points) != len(flags):
        raise ValueError("a side needs one flag at each offset")
    pairs = sorted(zip(points, flags), key=lambda pair: abs(pair[0] - inside))
    sequence = [(inside, True)] + [(float(point), bool(flag)) for point, flag in pairs] + [(outside, False)]
    values = [flag for _, flag in sequence]
    change = values.index(False)
    if any(values[change:]):
        raise RuntimeError("the near flag does not change once across a side of its window")
    return sequence[change - 1][0], sequence[change][0]


def run_offsets(folder, tag, header, netlist, vdd, offsets, probes, code=DETECTOR_CODE, vcp=None):
    """One transient with one reference cycle at each feedback offset, the waveform table read back."""
    period = parameters.reference_period()
    vcp = 0.5 * vdd if vcp is None else vcp
    ref_rises = FIRST_EDGE_S + period * numpy.arange(len(offsets))
    fb_rises = ref_rises + numpy.asarray(offsets, dtype=float)
    stop = ref_rises[-1] + period
    path = os.path.join(folder, f"{tag}.spice")
    table = detector_deck(path, header, netlist, vdd, code, vcp, ref_rises, fb_rises, stop, probes)
    spice.run(path)
    return measure.load_table(table)


def measure_detector(folder, header, netlist, vdd):
    """Timing of the transistor detector driving the pump at the centre code with vcp at mid-supply, in seconds.

    reset_s is the width of the up and dn pulses at zero offset, ref_to_up_s and fb_to_dn_s
    run from an input's mid-swing crossing to its output's, and near_window_s is the offset
    at which the near flag drops, the mean of its leading and lagging sides. Each side is
    found on a 400 ps sweep and narrowed to 10 ps in two more runs.
    """
    progress("detector timing at zero offset and the near window")

    # Time the edges at zero offset, then sweep the offset coarsely
    offsets = numpy.concatenate([numpy.zeros(TIMING_CYCLES), WINDOW_COARSE_S])
    waves = run_offsets(folder, "detector_coarse", header, netlist, vdd, offsets,
                        "v(ref) v(fb) v(up) v(dn) v(near)")
    result = detector_timing(waves, vdd, range(1, TIMING_CYCLES))
    sides = window_edges(WINDOW_COARSE_S, near_flags(waves, vdd, len(offsets))[TIMING_CYCLES:])

    # Narrow each side of the window, one finer step a run
    for step in WINDOW_STEPS_S:
        points = [side_points(inside, outside, step) for inside, outside in sides]
        offsets = numpy.concatenate(points)
        waves = run_offsets(folder, f"detector_{step * 1e12:.0f}ps", header, netlist, vdd, offsets,
                            "v(ref) v(fb) v(near)")
        flags = numpy.split(numpy.asarray(near_flags(waves, vdd, len(offsets))), [len(points[0])])
        sides = [narrowed(inside, outside, values, side_flags)
                 for (inside, outside), values, side_flags in zip(sides, points, flags)]

    # Put each side between its last offset inside and first outside
    widths = [0.5 * (abs(inside) + abs(outside)) for inside, outside in sides]
    result["near_window_s"] = float(numpy.mean(widths))
    progress(f"near window {widths[0] * 1e12:.0f} ps leading, {widths[1] * 1e12:.0f} ps lagging")
    return result


# Dummy node follow

# Long pulses as in band search and relock, one of each direction, with gaps that let the driver recover
FOLLOW_PULSE_S = 100e-9
FOLLOW_FIRST_S = 20e-9
FOLLOW_GAP_S = 100e-9

# Time after a pulse's end that still counts, for the switch-over back to the dummy node
FOLLOW_TAIL_S = 10e-9
FOLLOW_MAX_STEP_S = 1e-9


def follow_windows():
    """Start and end of the up and the down pulse, and of each pulse's judged window."""
    up = FOLLOW_FIRST_S
    down = up + FOLLOW_PULSE_S + FOLLOW_GAP_S
    return {"up": (up, up + FOLLOW_PULSE_S), "down": (down, down + FOLLOW_PULSE_S)}


def pulse_pwl(start, stop, low, high):
    """Corners of one pulse between two levels, crossing mid-swing at start and stop."""
    edge = parameters.EDGE_S
    points = [(0.0, low), (start - 0.5 * edge, low), (start + 0.5 * edge, high),
              (stop - 0.5 * edge, high), (stop + 0.5 * edge, low)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def write_held_runs(path, lines, probes, levels, stop, max_step):
    """Write a deck that runs one transient at each level of vhold, and return its tables in order."""
    tables, runs = [], []
    for index, level in enumerate(levels):
        table = f"{os.path.splitext(path)[0]}_{index}.txt"
        tables.append(table)
        runs += [f"* vcp held at {level:.4f} V", f"alter vhold dc = {level:.6f}",
                 f"tran {STEP_S:g} {stop:.6e} 0 {max_step:g}", f"wrdata {table} {probes}", "destroy all"]
    lines = lines + spice.transient_control(probes, STEP_S, stop, None, f" reltol={RELTOL:g} noopiter", runs)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return tables


def follow_deck(path, header, netlist, vdd, code, levels):
    """Pump with an up pulse and then a down pulse from static switch drives, one transient at each held vcp."""
    windows = follow_windows()
    stop = windows["down"][1] + FOLLOW_TAIL_S + 1e-9
    lines = ["* Cindel dummy node follow"] + include_lines(header, netlist) + [""]
    lines += static_lines(code) + [""] + block_lines("driven") + [""] + wire_lines("static")

    # Drive the switches through the source impedance, the bar inputs opposite
    lines += ["", "* one up pulse, then one down pulse"]
    drives = {"up": ("up", 0.0, vdd), "upb": ("up", vdd, 0.0), "dn": ("down", 0.0, vdd), "dnb": ("down", vdd, 0.0)}
    for name, (pulse, low, high) in drives.items():
        start, end = windows[pulse]
        lines += [f"v{name} {name}_source 0 pwl({pulse_pwl(start, end, low, high)})",
                  f"r{name} {name}_source {name} {parameters.SOURCE_OHM:g}"]
    lines += ["", "* vcp held by the filter's large capacitor", f"vhold vcp 0 {levels[0]:.6f}", ""]

    # Run each held level in turn
    return write_held_runs(path, lines, "v(vcp) v(xcp.dummy) v(up) v(dn)", levels, stop, FOLLOW_MAX_STEP_S)


def follow_distance(waves, vdd, windows):
    """Largest distance of the dummy node from vcp in each window, in volts, {name: distance}.

    Each window must hold its pulse on the pump's switch input, so that a run that never
    steered the current cannot read as a dummy node that followed.
    """
    for name in ("time", "v(vcp)", "v(xcp.dummy)", "v(up)", "v(dn)"):
        if name not in waves:
            raise ValueError(f"the follow run has no {name}")
    time = numpy.asarray(waves["time"], dtype=float)
    distance = numpy.abs(numpy.asarray(waves["v(xcp.dummy)"], dtype=float) - numpy.asarray(waves["v(vcp)"], dtype=float))
    if time.ndim != 1 or time.shape != distance.shape or not numpy.all(numpy.isfinite(distance)):
        raise ValueError("the follow run needs finite node voltages on one time vector")
    result = {}
    for name, (start, stop) in windows.items():
        if start < time[0] or stop + FOLLOW_TAIL_S > time[-1]:
            raise ValueError(f"the {name} window {start:g} to {stop:g} s is outside the run")

        # Check that the switch input was high through the pulse
        probe = "v(up)" if name == "up" else "v(dn)"
        middle = (time > start + 1e-9) & (time < stop - 1e-9)
        if not numpy.any(middle) or numpy.min(numpy.asarray(waves[probe])[middle]) < 0.9 * vdd:
            raise RuntimeError(f"the {name} pulse did not hold its switch on")
        inside = (time >= start) & (time <= stop + FOLLOW_TAIL_S)
        result[name] = float(numpy.max(distance[inside]))
    return result


def dummy_follow(folder, header, netlist, vdd, code, levels):
    """Largest distance of the dummy node from vcp over an up and a down pulse at each held vcp, {(pulse, vcp): volts}."""
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("the follow run needs at least one vcp level")
    code_bits(code)
    path = os.path.join(folder, "follow.spice")
    tables = follow_deck(path, header, netlist, vdd, code, levels)
    spice.run(path)
    result = {}
    for level, table in zip(levels, tables):
        waves = measure.load_table(table)
        if "v(vcp)" in waves and abs(float(numpy.median(waves["v(vcp)"])) - level) > 1e-3:
            raise RuntimeError(f"the follow run at {level:.3f} V held vcp at {float(numpy.median(waves['v(vcp)'])):.3f} V")
        distances = follow_distance(waves, vdd, follow_windows())
        for pulse, distance in distances.items():
            result[(pulse, level)] = distance
            progress(f"dummy node at code {code}, vcp {level:.3f} V, {pulse} pulse: {distance * 1e3:.1f} mV from vcp")
    return result


# Dummy node start after en

# Sequencer's bias wait, 80 reference cycles from en, before the pump runs
BIAS_WAIT_CYCLES = 80

# Start of en, after the operating point with everything off
START_EN_S = 20e-9

# Band about vcp that counts as settled, a tenth of the dummy_follow row
START_BAND_V = 5e-3

# Run well past the wait, so that a late settle is measured rather than cut off
START_RUN_S = 3.2e-6
START_HOLD_S = 200e-9
START_MAX_STEP_S = 2e-9


def bias_wait():
    """The sequencer's wait from en to the first pump code, in seconds."""
    return BIAS_WAIT_CYCLES * parameters.reference_period()


def idle_pump_lines(title, header, netlist, code):
    """Deck lines of the bias and pump from static drives, with the switches idle and both currents on the dummy node."""
    lines = [title] + include_lines(header, netlist) + [""]
    lines += static_lines(code) + [""] + block_lines("driven") + [""] + wire_lines("static")
    lines += ["", "* switches idle"]
    for name, level in (("up", 0), ("upb", "{vdd}"), ("dn", 0), ("dnb", "{vdd}")):
        lines += deck.static_input(name, level)
    return lines


def start_deck(path, header, netlist, vdd, code, levels):
    """Bias and pump off at the operating point, en rising, switches idle, one transient at each held vcp."""
    stop = START_EN_S + START_RUN_S
    lines = idle_pump_lines("* Cindel dummy node start", header, netlist, code)

    # Replace the static enable with a rising edge
    lines = [line for line in lines if not line.startswith(("ven ", "ren "))]
    edge = parameters.EDGE_S
    rise = f"0 0 {START_EN_S - 0.5 * edge:.6e} 0 {START_EN_S + 0.5 * edge:.6e} {vdd:g}"
    lines += ["", "* en rises once", f"ven en_source 0 pwl({rise})", f"ren en_source en {parameters.SOURCE_OHM:g}"]
    lines += ["", "* vcp held by the filter's large capacitor", f"vhold vcp 0 {levels[0]:.6f}", ""]

    # Run each held level in turn
    return write_held_runs(path, lines, "v(en) v(vcp) v(xcp.dummy)", levels, stop, START_MAX_STEP_S)


def settle_time(waves, vdd, band=START_BAND_V):
    """Time from en's rise to the dummy node's last entry into a band about vcp, in seconds.

    The node must then stay in the band to the end of the run, for at least START_HOLD_S,
    so that a run that ends while the node still moves cannot read as settled.
    """
    for name in ("time", "v(en)", "v(vcp)", "v(xcp.dummy)"):
        if name not in waves:
            raise ValueError(f"the start run has no {name}")
    time = numpy.asarray(waves["time"], dtype=float)
    enable = numpy.asarray(waves["v(en)"], dtype=float)
    distance = numpy.abs(numpy.asarray(waves["v(xcp.dummy)"], dtype=float) - numpy.asarray(waves["v(vcp)"], dtype=float))
    if time.ndim != 1 or time.size < 2 or time.shape != distance.shape or time.shape != enable.shape:
        raise ValueError("the start run needs node voltages on one time vector")
    if not numpy.all(numpy.isfinite(distance)) or not numpy.all(numpy.isfinite(enable)):
        raise ValueError("the start run needs finite node voltages")
    if not band > 0:
        raise ValueError("the settle band must be positive")

    # Find the one rise of en
    rises = measure.crossings(time, enable, 0.5 * vdd, "rise")
    if rises.size != 1 or measure.crossings(time, enable, 0.5 * vdd, "fall").size:
        raise ValueError(f"en must rise once and stay high, not rise {rises.size} times")
    start = float(rises[0])

    # Find the last sample outside the band after en
    after = time >= start
    outside = after & (distance > band)
    if outside[-1]:
        raise RuntimeError(f"the dummy node is still {distance[-1] * 1e3:.1f} mV from vcp at the end of the run")
    if not numpy.any(outside):
        return 0.0
    last = int(numpy.nonzero(outside)[0][-1])

    # Interpolate the entry into the band
    t0, t1 = time[last], time[last + 1]
    d0, d1 = distance[last], distance[last + 1]
    entry = t1 if d0 == d1 else t0 + (d0 - band) * (t1 - t0) / (d0 - d1)
    if time[-1] - entry < START_HOLD_S:
        raise RuntimeError(f"the dummy node entered the band only {(time[-1] - entry) * 1e9:.0f} ns before the end of the run")
    return float(entry - start)


def dummy_start(folder, header, netlist, vdd, code, levels):
    """Settle time of the dummy node after en at each held vcp, {vcp: seconds}."""
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("the start run needs at least one vcp level")
    code_bits(code)
    path = os.path.join(folder, "start.spice")
    tables = start_deck(path, header, netlist, vdd, code, levels)
    spice.run(path)
    result = {}
    for level, table in zip(levels, tables):
        waves = measure.load_table(table)
        if abs(float(numpy.median(waves["v(vcp)"])) - level) > 1e-3:
            raise RuntimeError(f"the start run at {level:.3f} V held vcp at {float(numpy.median(waves['v(vcp)'])):.3f} V")
        result[level] = settle_time(waves, vdd)
        progress(f"dummy node at code {code}, vcp {level:.3f} V: within {START_BAND_V * 1e3:g} mV of vcp "
                 f"{result[level] * 1e6:.3f} us after en")
    return result


# Bias stack headroom

# Current source of each bias stack in the bias block and the pump, with its kit device
BIAS_STACKS = (
    ("bias core, pfet source over the nfet diode", "xbias.xcore_p1", "pfet_01v8"),
    ("bias core, nfet source under the pfet diode", "xbias.xcore_n2", "nfet_01v8"),
    ("vmid amplifier tail", "xbias.xamp_tail", "nfet_01v8"),
    ("vmid reference, pfet into the resistor", "xbias.xref_p", "pfet_01v8"),
    ("pump reference, pfet into the pump's diode", "xbias.xref_out", "pfet_01v8"),
    ("pump up bias, sink under the pfet diode", "xcp.xref_mirror", "nfet_01v8"),
    ("amplifier folding bias, sink under the pfet diode", "xcp.xamp_fold_ref", "nfet_01v8"),
    ("amplifier cascode bias, sink under the pfet diode", "xcp.xamp_cascode_ref", "nfet_01v8"),
    ("dummy driver, source over the floating nfet stack", "xcp.xdummy_nbias_source", "pfet_01v8"),
    ("dummy driver, sink under the floating pfet stack", "xcp.xdummy_pbias_sink", "nfet_01v8"),
    ("dummy driver tail", "xcp.xdummy_tail", "nfet_01v8"),
    ("dummy driver folding source", "xcp.xdummy_fold2", "pfet_01v8"),
    ("replica amplifier tail", "xcp.xreplica_tail", "nfet_01v8"),
    ("replica amplifier folding source", "xcp.xreplica_fold2", "pfet_01v8"),
)


def headroom_deck(path, header, netlist, vdd, code, levels):
    """Bias and pump at rest with the switches idle, an operating point at each held vcp."""
    lines = idle_pump_lines("* Cindel bias stack headroom", header, netlist, code)
    lines += ["", "* vcp held by the filter's large capacitor", f"vhold vcp 0 {levels[0]:.6f}", ""]

    # Print each source's drain-source voltage at each level
    lines += [".option noopiter", ".control", "set num_threads=1", "option numdgt=9"]
    for index, level in enumerate(levels):
        lines += [f"alter vhold dc = {level:.6f}", "op"]
        for _, device, kind in BIAS_STACKS:
            name = f"vds_{index}_{device.replace('.', '_')}"
            lines += [f"let {name} = abs(@m.{device}.msky130_fd_pr__{kind}[vds])", f"print {name}"]
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stack_headroom(text, count):
    """Least drain-source voltage of each stack's current source over count operating points, {device: volts}."""
    if count < 1:
        raise ValueError("the headroom needs at least one operating point")
    result = {}
    for _, device, _ in BIAS_STACKS:
        values = [spice.measured(text, f"vds_{index}_{device.replace('.', '_')}") for index in range(count)]
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise RuntimeError(f"the headroom of {device} is not a voltage: {values}")
        result[device] = min(values)
    return result


def bias_headroom(folder, header, netlist, vdd, code, levels):
    """Least voltage across each bias stack's current source over the held vcp levels, {device: volts}."""
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("the headroom needs at least one vcp level")
    code_bits(code)
    path = os.path.join(folder, "headroom.spice")
    headroom_deck(path, header, netlist, vdd, code, levels)
    result = stack_headroom(spice.run(path), len(levels))
    for label, device, _ in BIAS_STACKS:
        progress(f"headroom {result[device] * 1e3:6.1f} mV, {label} ({device})")
    return result


# Net charge per cycle

def cycle_window(cycle):
    """Start and end of a reference cycle, from a quarter period before its edge."""
    period = parameters.reference_period()
    start = FIRST_EDGE_S + (cycle - 0.25) * period
    return start, start + period


def net_charge(time, current, start, stop):
    """Integral of current from start to stop, with the ends interpolated."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("charge needs a time vector and a current of one length")
    if not numpy.all(numpy.isfinite(current)):
        raise ValueError("charge needs a finite current")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"charge window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    return float(numpy.trapezoid(numpy.interp(grid, time, current), grid))


def fundamental(time, current, start, stop):
    """Amplitude of the component of current at the window's own frequency."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"ripple window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    phase = numpy.exp(-2j * math.pi * (grid - start) / (stop - start))
    values = numpy.interp(grid, time, current) * phase
    return float(2 * abs(numpy.trapezoid(values, grid)) / (stop - start))


def crossing(offsets, charges):
    """Offset where the charge crosses zero, and whether two measured points bracket it.

    Charge must rise with the offset, because a later feedback edge lengthens the up pulse.
    Without a bracket the two points of least charge give a secant step.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError("a crossing needs at least two offsets with one charge each")
    if not numpy.all(numpy.isfinite(offsets)) or not numpy.all(numpy.isfinite(charges)):
        raise ValueError("a crossing needs finite offsets and charges")
    order = numpy.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("a crossing needs distinct offsets")
    if numpy.any(numpy.diff(charges) <= 0):
        raise RuntimeError("the net charge does not rise with the feedback offset")

    # Interpolate inside a bracket
    exact = numpy.nonzero(charges == 0)[0]
    if exact.size:
        return float(offsets[exact[0]]), True
    change = numpy.nonzero((charges[:-1] < 0) & (charges[1:] > 0))[0]
    if change.size:
        index = change[0]
        pair = slice(index, index + 2)
        bracketed = True
    else:
        nearest = numpy.sort(numpy.argsort(numpy.abs(charges))[:2])
        pair = nearest
        bracketed = False
    (o0, o1), (q0, q1) = offsets[pair], charges[pair]
    return float(o0 - q0 * (o1 - o0) / (q1 - q0)), bracketed


def worst(values):
    """Name and value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values to pick the worst of")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


# Zero-charge search

def charge_deck(path, header, netlist, vdd, conditions, offsets, quick=True):
    """One transient for each (code, vcp) condition, with that condition's feedback offsets, cycle by cycle.

    A quick deck stops a little after the last cycle's window, lets quiet stretches take 1 ns
    steps and skips the plain Newton pass of each operating point. The ripple keeps the full
    deck, because its fundamental moved by up to a factor of 2 with those settings.
    """
    period = parameters.reference_period()
    cycles = len(offsets[0])
    if any(len(values) != cycles for values in offsets):
        raise ValueError("every condition of a round needs the same number of cycles")
    ref_rises = FIRST_EDGE_S + period * numpy.arange(cycles)
    stop = cycle_window(cycles - 1)[1] + STOP_MARGIN_S if quick else ref_rises[-1] + period
    max_step = CHARGE_MAX_STEP_S if quick else MAX_STEP_S
    first_code, first_vcp = conditions[0]
    probes = "v(ref) v(fb) i(vhold)"

    # Build the bench at the first condition
    lines = bench_lines(header, netlist, vdd, first_code, first_vcp, ref_rises, ref_rises + offsets[0],
                        "net pump charge per cycle", True)

    # Run each condition in turn
    tables, runs = [], []
    for index, ((code, vcp), values) in enumerate(zip(conditions, offsets)):
        table = f"{os.path.splitext(path)[0]}_{index}.txt"
        tables.append(table)
        runs += [f"* condition {index}, code {code}, vcp {vcp:.4f} V"]
        runs += [f"alter vicp{4 - bit} dc = {vdd if value else 0:g}" for bit, value in enumerate(code_bits(code))]
        runs += [f"alter vhold dc = {vcp:.6f}"]
        runs += [f"alter @vfb[pwl] = [ {pwl_points(ref_rises + numpy.asarray(values), vdd)} ]"]
        runs += [f"tran {STEP_S:g} {stop:.6e} 0 {max_step:g}", f"wrdata {table} {probes}", "destroy all"]

    # Skip the plain Newton pass of each operating point, which fails on the pump and costs 100 iterations
    options = f" reltol={RELTOL:g}" + (" noopiter" if quick else "")
    lines += spice.transient_control(probes, STEP_S, stop, None, options, runs)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return tables


def measured_cycles(waves, vdd, cycles):
    """Offset at the detector's pins and net charge into vcp of each cycle."""
    half = 0.5 * vdd
    period = parameters.reference_period()
    ref_edges = measure.crossings(waves["time"], waves["v(ref)"], half, "rise")
    fb_edges = measure.crossings(waves["time"], waves["v(fb)"], half, "rise")
    points = []
    for cycle in cycles:
        start, stop = cycle_window(cycle)
        ref_rise = edge_after(ref_edges, start, 0.5 * period)
        fb_rise = edge_after(fb_edges, start, 0.5 * period)
        charge = net_charge(waves["time"], waves["i(vhold)"], start, stop)
        points.append((fb_rise - ref_rise, charge))
    return points


def run_round(folder, tag, header, netlist, vdd, conditions, offsets, quick=True):
    """One ngspice process over every condition, the measured (offset, charge) points of each."""
    path = os.path.join(folder, f"{tag}.spice")
    tables = charge_deck(path, header, netlist, vdd, conditions, offsets, quick)
    spice.run(path)
    results, steps = [], []
    for table, values in zip(tables, offsets):
        waves = measure.load_table(table)
        steps.append(len(waves["time"]))
        results.append(measured_cycles(waves, vdd, range(len(values))))
    progress(f"{tag}: {max(steps)} accepted steps in the longest run")
    return results


def zero_charge_offsets(folder, header, netlist, vdd, conditions, tag="charge", quick=True):
    """Feedback offset against reference at which the net charge per cycle is zero, for each (code, vcp).

    Positive when the feedback edge must lag the reference. Each round runs three cycles a
    condition and interpolates between the two that bracket zero. The first round spans
    40 ps either side of a first guess of 0 ps, which brackets most mismatch samples at
    once. A condition left without a bracket gets a secant estimate from its two points
    nearest zero, and the next round runs at that estimate and 12 ps either side. Without
    quick decks the search starts from one cycle at zero offset and a step by the nominal
    pump current instead.
    """
    conditions = [(int(code), float(vcp)) for code, vcp in conditions]
    if not conditions:
        raise ValueError("the search needs at least one condition")
    estimates = [FIRST_GUESS_S] * len(conditions)
    spans = [FIRST_SPAN_S] * len(conditions)

    # Measure at zero offset where the decks are full
    if not quick:
        results = run_round(folder, f"{tag}_0", header, netlist, vdd, conditions, [[0.0]] * len(conditions), quick)
        estimates = [points[0][0] - points[0][1] / parameters.pump_current(code)
                     for (code, vcp), points in zip(conditions, results)]
        spans = [BRACKET_S] * len(conditions)

    # Refine until two points bracket every zero
    found = [None] * len(conditions)
    for round_index in range(1, SEARCH_ROUNDS + 1):
        pending = [index for index in range(len(conditions)) if found[index] is None]
        offsets = [[estimates[index], estimates[index] - spans[index], estimates[index] + spans[index]]
                   for index in pending]
        results = run_round(folder, f"{tag}_{round_index}", header, netlist, vdd,
                            [conditions[index] for index in pending], offsets, quick)
        for index, points in zip(pending, results):
            offset, bracketed = crossing([point[0] for point in points], [point[1] for point in points])
            if bracketed:
                found[index] = offset
            estimates[index] = offset
            spans[index] = BRACKET_S
        progress(f"search round {round_index}: "
                 + ", ".join(f"{estimates[index] * 1e12:.1f} ps" for index in range(len(conditions))))
        if all(value is not None for value in found):
            return found
    raise RuntimeError(f"the zero-charge search found no bracket in {SEARCH_ROUNDS} rounds")


def pump_ripple(folder, header, netlist, vdd, code, vtune):
    """Offset of zero net charge at a code and held vtune, and the amplitude of the pump current's 40 MHz component there."""
    offset = zero_charge_offsets(folder, header, netlist, vdd, [(code, vtune)], tag="ripple_search", quick=False)[0]

    # Run settled cycles at the zero and take the second
    path = os.path.join(folder, "ripple.spice")
    tables = charge_deck(path, header, netlist, vdd, [(code, vtune)], [[offset, offset]], quick=False)
    spice.run(path)
    waves = measure.load_table(tables[0])
    start, stop = cycle_window(1)
    amplitude = fundamental(waves["time"], waves["i(vhold)"], start, stop)
    progress(f"ripple at code {code}, {vtune:.3f} V: offset {offset * 1e12:.1f} ps, fundamental {amplitude * 1e9:.1f} nA")
    return {"offset_s": offset, "fundamental_amps": amplitude}
