"""Divider walks and ramp"""

import csv
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cindel import measure, spice  # noqa: E402

WALK_HZ = {"ss": 1.35e9, "tt": 1.5e9, "ff": 1.9e9}
RAMP_START_HZ = 400e6
# Ramp ss to 1.45 GHz, 5 % above band 0 at ss on the V-to-I's clamp (1377.6 MHz with vtune at the
# supply), as margin for the clamp's spread. A search or acquisition can drive vtune to that rail.
RAMP_TOP_HZ = {"ss": 1.45e9, "tt": 2.0e9, "ff": 2.0e9}
WORDS = list(range(14, 29)) + list(range(27, 13, -1)) + list(range(15, 19))
MIN_PERIODS = 60

# Ring periods allowed for the counters to reach their first load from any power-up state
START_CYCLES = 60
# Ring periods that the start run covers, half again the 30 that the fast corner takes to its first feedback edge
FIRST_LOAD_CYCLES = 45
# Ring periods run past the last load, so that its feedback edge is seen
TAIL_CYCLES = 8
# Ring periods from a load to its feedback edge, for periods that never came
FEEDBACK_CYCLES = 3
# Sharpness of the stimulus, tanh(SHAPE sin), edges about a tenth of a period
SHAPE = 2.5
EDGE = 50e-12
SOURCE_OHMS = 100
WORD_OHMS = 200
SETUP_OFFSETS_PS = list(range(-100, 320, 30))
SENSES = ("rise", "fall")
# Step the setup decks at 2 ps. A tc change near the threshold leaves the retimer's latch near
# balance, and at 10 ps a lone copy took a tc rise that 5 and 2 ps steps reject.
SETUP_STEP = 2e-12
# Steps a walk period, 30 ps at tt, where the retime slack moves 0.6 % from a 20 ps step (1.7 % at 40 ps)
WALK_STEPS_PER_PERIOD = 22
# Step the ramp as far as each corner's edges allow, since it gives counts and a load margin in
# tens of ps. Past about 25 ps at ff and 40 ps at tt the step control rejects a step at most
# ring edges, and each rejection costs more than the shorter step.
RAMP_STEP = {"ss": 55e-12, "tt": 40e-12, "ff": 25e-12}
# Run the start decks for 24 ring periods. The slowest state settles after 5 and then needs
# three whole periods of 5, which left no room on the extracted prescaler at ss.
START_RING_PERIODS = 24
# Power-up cases a start deck
START_COPIES = 4
# Solve the timing decks with KLU, about a fifth faster than the default solver
SOLVER = "klu"
# Bypass the devices whose terminals did not move in the walk and ramp decks. In 60 ns runs it
# saved about a tenth of the CPU at tt, 15 % at ss and a third at ff, and moved no edge by more
# than 0.03 ps once the divider ran. The setup and start decks evaluate every device, because
# their latches resolve near balance.
BYPASS = "bypass=1"
# Settle and average the power over whole divider periods at N = 28 and 1.12 GHz
POWER_SETTLE_S = 25e-9
POWER_WINDOW_S = 50e-9


class Profile:
    """Stimulus frequency, linear from start to top over ramp seconds, then constant."""

    def __init__(self, start, top, ramp):
        self.start, self.top, self.ramp = start, top, ramp
        self.slope = (top - start) / ramp if ramp > 0 else 0.0

    def frequency(self, time):
        time = numpy.asarray(time, dtype=float)
        return numpy.where(time < self.ramp, self.start + self.slope * time, self.top)

    def cycles(self, time):
        if time < self.ramp:
            return self.start * time + 0.5 * self.slope * time * time
        return self.start * self.ramp + 0.5 * self.slope * self.ramp ** 2 + self.top * (time - self.ramp)

    def time_of(self, cycles):
        at_top = self.cycles(self.ramp)
        if cycles >= at_top:
            return self.ramp + (cycles - at_top) / self.top
        if self.slope == 0:
            return cycles / self.start
        return (-self.start + math.sqrt(self.start ** 2 + 2 * self.slope * cycles)) / self.slope

    def phase_expression(self):
        """ngspice expression of the stimulus phase in cycles."""
        if self.ramp <= 0:
            return f"({self.start:.6e}*time)"
        at_top = self.cycles(self.ramp)
        return (f"(time < {self.ramp:.6e} ? ({self.start:.6e}*time + {0.5 * self.slope:.6e}*time*time)"
                f" : ({at_top:.9e} + {self.top:.6e}*(time - {self.ramp:.6e})))")


def bits(word):
    return [(word >> position) & 1 for position in (4, 3, 2, 1, 0)]


def word_sources(vdd, changes, first_word):
    """PWL sources for n4..n0 through resistors, each change with a real edge."""
    lines = []
    for index, position in enumerate((4, 3, 2, 1, 0)):
        level = bits(first_word)[index]
        points = [(0.0, level * vdd)]
        for time, word in changes:
            new = bits(word)[index]
            if new != level:
                points.append((time, level * vdd))
                points.append((time + EDGE, new * vdd))
                level = new
        pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        lines.append(f"vword{position} word{position} 0 pwl({pwl})")
        lines.append(f"rword{position} word{position} n{position} {WORD_OHMS}")
        lines.append(f"Cw_n{position} n{position} 0 5f")
    return "\n".join(lines)


def header_lines(env, title):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return f"""* {title}
.include {env['header']}
.include {env['netlist']}
.include {root}/circuits/top/divider.spice
"""


def stimulus_lines(profile, vdd, name="src"):
    phase = profile.phase_expression()
    return f"""bstim_p {name}_p 0 v={{{vdd / 2}*(1+tanh({SHAPE}*sin(2*pi*{phase})))}}
bstim_n {name}_n 0 v={{{vdd / 2}*(1-tanh({SHAPE}*sin(2*pi*{phase})))}}
"""


def fb_load_lines():
    """Kit-device replica of the detector's feedback input, which this bench does not hold."""
    return """xload_p1 fb_load fb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload_n1 fb_load fb 0 0 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
Cw_fb_load fb_load 0 2f
"""


def divider_deck(env, path, profile, stop, changes, first_word, table, step=20e-12):
    vdd = env["vdd"]
    text = header_lines(env, "Divider run") + f"""vsupply vdd 0 {vdd}
{stimulus_lines(profile, vdd)}rsource_p src_p in_p {SOURCE_OHMS}
rsource_n src_n in_n {SOURCE_OHMS}
Cw_in_p in_p 0 10f
Cw_in_n in_n 0 10f
xdivbuf vdd 0 in_p in_n ck divbuf
Cw_ck ck 0 8f
xdivider vdd 0 ck n4 n3 n2 n1 n0 fb divider
Cw_fb fb 0 8f
{fb_load_lines()}{word_sources(vdd, changes, first_word)}
.option method=trap {SOLVER} {BYPASS}
.control
set num_threads=1
tran {step:.3e} {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata {table} v(in_n) v(ck) v(xdivider.pout) v(xdivider.ph) v(xdivider.tc) v(fb)
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(text)


def edges(table, name, vdd, edge="rise"):
    return measure.crossings(table["time"], table[name], vdd / 2, edge)


def find_first_load(env, run, profile, step):
    """Run the start alone at the first word and return the time of the first load.

    Step and solve as the run itself will, because the counters' power-up state resolves on a
    knife edge that the numerics can move by a prescaler period."""
    directory, vdd = env["dir"], env["vdd"]
    stop = profile.time_of(FIRST_LOAD_CYCLES)
    deck = os.path.join(directory, f"{run}_start.sp")
    table_path = os.path.join(directory, f"{run}_start.dat")
    divider_deck(env, deck, profile, stop, [], WORDS[0], table_path, step)
    spice.run(deck)
    table = measure.load_table(table_path)
    feedback = edges(table, "v(fb)", vdd)
    prescaled = edges(table, "v(xdivider.pout)", vdd)

    # Skip a crossing of fb at the operating point, which no prescaler edge led
    feedback = feedback[feedback > prescaled[0]] if prescaled.size else feedback[:0]
    if feedback.size == 0:
        print(f"{run}: no feedback edge within {FIRST_LOAD_CYCLES} ring periods of the start", file=sys.stderr)
        return None
    load = prescaled[prescaled < feedback[0]][-1]
    print(f"{run}: first load at {load * 1e9:.2f} ns", file=sys.stderr)
    return load


def schedule(profile, load_time):
    """Load times in ring cycles, word changes half a divider cycle after each load, and stop time."""
    first = profile.cycles(load_time)
    loads = first + numpy.concatenate(([0], numpy.cumsum(WORDS)))
    changes = [(profile.time_of(loads[i] + WORDS[i] / 2), WORDS[i + 1]) for i in range(len(WORDS) - 1)]
    stop = profile.time_of(loads[-1] + TAIL_CYCLES)
    return loads, changes, stop


def judge(run, profile, table, vdd, load_time, loads, required_hz, rows):
    """Count each output period in input periods against the word loaded for it.

    Every scheduled period is judged, a missing one as wrong, and so is every extra one."""
    inputs = edges(table, "v(in_n)", vdd)
    feedback = edges(table, "v(fb)", vdd)
    feedback = feedback[feedback > load_time]
    counts = measure.counts_per_period(inputs, feedback) if feedback.size >= 2 else numpy.array([], dtype=int)
    periods = max(len(WORDS), counts.size)
    wrong, all_wrong, fmax = 0, 0, None
    for k in range(periods):

        # Take the period's edges, or where they were due
        if k < counts.size:
            start, end, count = feedback[k], feedback[k + 1], int(counts[k])
        else:
            start = profile.time_of(loads[k] + FEEDBACK_CYCLES)
            end = profile.time_of(loads[k + 1] + FEEDBACK_CYCLES)
            count = None
        expected = WORDS[k] if k < len(WORDS) else None
        right = count is not None and count == expected

        # Hold the ramp to the required frequency, and take fmax from the first miss
        end_hz = float(profile.frequency(end))
        if not right:
            all_wrong += 1
            if end_hz <= required_hz * (1 + 1e-9):
                wrong += 1
            if fmax is None:
                fmax = float(profile.frequency(start))
        rows.append([run, k, f"{start * 1e9:.3f}", f"{end_hz / 1e6:.1f}",
                     "" if expected is None else expected, "" if count is None else count, int(right)])

    if fmax is None:
        fmax = float(profile.frequency(feedback[-1]))
    print(f"{run}: {periods} periods judged, {counts.size} seen, {all_wrong} wrong, "
          f"{wrong} of them up to {required_hz / 1e6:.0f} MHz", file=sys.stderr)
    return wrong, periods, fmax


def load_margin(table, vdd, load_time, changes):
    """Least time from a counter load to the nearest change of the ratio word."""
    feedback = edges(table, "v(fb)", vdd)
    prescaled = edges(table, "v(xdivider.pout)", vdd)
    feedback = feedback[feedback > load_time]
    change_times = numpy.array([time + EDGE / 2 for time, _ in changes])
    margin = math.inf
    for edge in feedback:
        before = prescaled[prescaled < edge]
        if before.size:
            margin = min(margin, float(numpy.min(numpy.abs(change_times - before[-1]))))
    return margin


def buffer_lines(name):
    """Source resistors, input wires and divbuf of one copy in a deck of several."""
    return [
        f"rsource_p{name} src_p in_p{name} {SOURCE_OHMS}",
        f"rsource_n{name} src_n in_n{name} {SOURCE_OHMS}",
        f"Cw_in_p{name} in_p{name} 0 10f",
        f"Cw_in_n{name} in_n{name} 0 10f",
        f"xdivbuf{name} vdd 0 in_p{name} in_n{name} ck{name} divbuf",
        f"Cw_ck{name} ck{name} 0 8f",
    ]


def setup_deck(env, path, frequency, table, copies):
    """Retimer copies with ph held high and tc stepped before one ring edge.

    copies lists (sense, index) pairs, index into SETUP_OFFSETS_PS."""
    vdd = env["vdd"]
    period = 1 / frequency
    # Sample on the third falling edge of in_p, where ck rises
    edge_time = 2.5 * period
    lines = [header_lines(env, "Retimer setup"), f"vsupply vdd 0 {vdd}",
             stimulus_lines(Profile(frequency, frequency, 0), vdd).rstrip()]
    probes = []
    for sense, index in copies:
        start, end = (0, vdd) if sense == "rise" else (vdd, 0)
        name = f"{sense}{index}"
        step = edge_time - SETUP_OFFSETS_PS[index] * 1e-12
        lines += buffer_lines(name) + [
            f"xprescaler{name} vdd 0 ck{name} mc{name} pout{name} ph_free{name} prescaler",
            f"rmc{name} mc{name} 0 {WORD_OHMS}",
            f"xretimer{name} vdd 0 ck{name} ph{name} tc{name} fb{name} retimer",
            f"rph{name} ph_source{name} ph{name} {SOURCE_OHMS}",
            f"vph{name} ph_source{name} 0 {vdd}",
            f"vtc{name} tc_source{name} 0 pwl(0 {start} {step - EDGE / 2:.6e} {start} "
            f"{step + EDGE / 2:.6e} {end})",
            f"rtc{name} tc_source{name} tc{name} {SOURCE_OHMS}",
            f"Cw_tc{name} tc{name} 0 5f",
            f"Cw_fb{name} fb{name} 0 8f",
        ]
        probes += [f"v(fb{name})"]
    first = f"{copies[0][0]}{copies[0][1]}"
    stop = edge_time + 0.9 * period
    lines += [f".option method=trap {SOLVER}", ".control", "set num_threads=1", f"tran {SETUP_STEP:.0e} {stop:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} v(ck{first}) {' '.join(probes)}", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return edge_time


def setup_round(env, frequency, copies, number):
    """Run one deck of setup copies; return whether each took its tc change, and the ring edge."""
    directory, vdd = env["dir"], env["vdd"]
    deck = os.path.join(directory, f"setup{number}.sp")
    table_path = os.path.join(directory, f"setup{number}.dat")
    setup_deck(env, deck, frequency, table_path, copies)
    spice.run(deck)
    table = measure.load_table(table_path)
    first = f"{copies[0][0]}{copies[0][1]}"
    ring = edges(table, f"v(ck{first})", vdd)
    ring = ring[ring > 2.3 / frequency]
    if ring.size == 0:
        raise RuntimeError("setup: no ring edge at the sampling time")
    taken = [(table[f"v(fb{sense}{index})"][-1] > vdd / 2) == (sense == "rise") for sense, index in copies]
    return taken, float(ring[0])


def setup_times(env, frequency):
    """Least tc lead before the ring edge that is still taken, rising and falling, in seconds.

    Each sense is bisected over the grid of offsets, one deck a round with one copy of each
    sense still open, because a deck's set-up time grows with the square of its copies. The
    first round also runs the largest lead, which must be taken. A take that does not hold at
    every larger lead would make the bisection stop at some boundary, not the least lead."""
    period = 1 / frequency
    top = len(SETUP_OFFSETS_PS) - 1
    low = {sense: -1 for sense in SENSES}
    high = {sense: top for sense in SENSES}
    sampling = None
    number = 0
    while True:

        # Probe the middle of each open interval, and the top in the first round
        copies = [(sense, top) for sense in SENSES] if number == 0 else []
        copies += [(sense, (low[sense] + high[sense]) // 2) for sense in SENSES if high[sense] - low[sense] > 1]
        if not copies:
            break
        taken, ring_edge = setup_round(env, frequency, copies, number)
        sampling = ring_edge if sampling is None else sampling

        # Narrow each interval
        for (sense, index), result in zip(copies, taken):
            if number == 0 and index == top:
                if not result:
                    raise RuntimeError(f"setup: the retimer never takes a {sense} of tc")
            elif result:
                high[sense] = index
            else:
                low[sense] = index
        shown = ", ".join(f"{sense} at {SETUP_OFFSETS_PS[index]} ps {'taken' if result else 'missed'}"
                          for (sense, index), result in zip(copies, taken))
        print(f"setup round {number}: {shown}", file=sys.stderr)
        number += 1

    result = {}
    for sense in SENSES:
        result[sense] = sampling - (2.5 * period - SETUP_OFFSETS_PS[high[sense]] * 1e-12)
        print(f"setup: tc {sense} taken from {result[sense] * 1e12:.0f} ps before the ring edge",
              file=sys.stderr)
    return result


def retime_slack(table, vdd, load_time, setup):
    """Least margin of each tc change before the ring edge that ph selects after it."""
    ring = edges(table, "v(ck)", vdd)
    phase_rises = edges(table, "v(xdivider.ph)", vdd)
    selected = numpy.array([ring[ring > rise][0] for rise in phase_rises if numpy.any(ring > rise)])
    slack = math.inf
    for sense in ("rise", "fall"):
        changes = edges(table, "v(xdivider.tc)", vdd, sense)
        for change in changes[changes > load_time]:
            later = selected[selected > change]
            if later.size:
                slack = min(slack, float(later[0] - change - setup[sense]))
    return slack


def start_deck(env, path, frequency, table, cases):
    """One prescaler for each (modulus, power-up state) case, each set by .ic and clocked from low.

    The deck steps as the walk does, WALK_STEPS_PER_PERIOD times a ring period."""
    vdd = env["vdd"]
    profile = Profile(frequency, frequency, 0)
    phase = f"({frequency:.6e}*time + 0.25)"
    lines = [header_lines(env, "Prescaler start"), f"vsupply vdd 0 {vdd}",
             f"bstim_p src_p 0 v={{{vdd / 2}*(1+tanh({SHAPE}*sin(2*pi*{phase})))}}",
             f"bstim_n src_n 0 v={{{vdd / 2}*(1-tanh({SHAPE}*sin(2*pi*{phase})))}}"]
    probes = []
    for modulus, state in cases:
        control = 0 if modulus == 4 else vdd
        name = f"m{modulus}s{state}"
        lines += buffer_lines(name) + [
            f"xprescaler{name} vdd 0 ck{name} mc{name} pout{name} ph{name} prescaler",
            f"vmc{name} mc_source{name} 0 {control}",
            f"rmc{name} mc_source{name} mc{name} {WORD_OHMS}",
            f"Cw_pout{name} pout{name} 0 5f",
            f"Cw_ph{name} ph{name} 0 5f",
            f"xretimer{name} vdd 0 ck{name} ph{name} 0 fb{name} retimer",
            f"Cw_fb{name} fb{name} 0 8f",
            # Load pout with the counters' clock input stage
            f"xcounter_load_p{name} counter_load{name} pout{name} vdd vdd sky130_fd_pr__pfet_01v8 "
            "w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
            f"xcounter_load_n{name} counter_load{name} pout{name} 0 0 sky130_fd_pr__nfet_01v8 "
            "w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
            f"Cw_counter_load{name} counter_load{name} 0 8f",
        ]
        flops = [(state >> 2) & 1, (state >> 1) & 1, state & 1]
        lines.append(f".ic v(xprescaler{name}.q1b)={(1 - flops[0]) * vdd} "
                     f"v(xprescaler{name}.q2b)={(1 - flops[1]) * vdd} v(xprescaler{name}.q3)={flops[2] * vdd}")
        probes += [f"v(ck{name})", f"v(pout{name})"]
    stop = profile.time_of(START_RING_PERIODS)
    step = 1 / (WALK_STEPS_PER_PERIOD * frequency)
    lines += [f".option method=trap {SOLVER}", ".control", "set num_threads=1", f"tran {step:.3e} {stop:.6e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(probes)}", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def start_check(env, frequency):
    """Ring periods until every power-up state runs in its modulus, and the states that never do.

    The cases run START_COPIES to a deck, because a deck's set-up time grows with the square
    of its copies."""
    directory, vdd = env["dir"], env["vdd"]
    cases = [(modulus, state) for modulus in (4, 5) for state in range(8)]
    worst, failed = 0, 0
    for first in range(0, len(cases), START_COPIES):

        # Run one group of cases
        group = cases[first:first + START_COPIES]
        number = first // START_COPIES
        deck = os.path.join(directory, f"start{number}.sp")
        table_path = os.path.join(directory, f"start{number}.dat")
        start_deck(env, deck, frequency, table_path, group)
        spice.run(deck)
        table = measure.load_table(table_path)

        # Count ring periods until each case runs in its modulus
        for modulus, state in group:
            name = f"m{modulus}s{state}"
            ring = edges(table, f"v(ck{name})", vdd)
            prescaled = edges(table, f"v(pout{name})", vdd)
            counts = measure.counts_per_period(ring, prescaled) if prescaled.size >= 2 else numpy.array([])
            wrong = numpy.nonzero(counts != modulus)[0]
            settled = 0 if wrong.size == 0 else wrong[-1] + 1
            if counts.size - settled < 3:
                failed += 1
                print(f"start: state {state:03b} at modulus {modulus} never settles", file=sys.stderr)
                continue
            periods_before = int(numpy.searchsorted(ring, prescaled[settled]))
            worst = max(worst, periods_before)
    print(f"start: every state settles within {worst} ring periods, {failed} never do", file=sys.stderr)
    return worst, failed


def power_deck(env, path):
    """N = 28 at 1.12 GHz with one supply per block.

    The deck keeps the default solver. KLU settles the counters' operating point a little
    apart and moves the retimer's power by 0.2 %, across its printed digit at tt."""
    vdd = env["vdd"]
    profile = Profile(1.12e9, 1.12e9, 0)
    stop = POWER_SETTLE_S + POWER_WINDOW_S
    text = header_lines(env, "Divider power") + f"""vdivbuf vdd_divbuf 0 {vdd}
vprescaler vdd_prescaler 0 {vdd}
vcounters vdd_counters 0 {vdd}
vretimer vdd_retimer 0 {vdd}
vsupply vdd 0 {vdd}
{stimulus_lines(profile, vdd)}rsource_p src_p in_p {SOURCE_OHMS}
rsource_n src_n in_n {SOURCE_OHMS}
Cw_in_p in_p 0 10f
Cw_in_n in_n 0 10f
xdivbuf vdd_divbuf 0 in_p in_n ck divbuf
Cw_ck ck 0 8f
xprescaler vdd_prescaler 0 ck mc pout ph prescaler
xcounters vdd_counters 0 pout n4 n3 n2 n1 n0 mc tc counters
xretimer vdd_retimer 0 ck ph tc fb retimer
Cw_pout pout 0 5f
Cw_mc mc 0 5f
Cw_tc tc 0 5f
Cw_ph ph 0 5f
Cw_fb fb 0 8f
{fb_load_lines()}{word_sources(vdd, [], 28)}
.option method=trap
.control
set num_threads=1
tran 20p {stop:.6e}
meas tran divbuf_current avg i(vdivbuf) from={POWER_SETTLE_S:.6e} to={stop:.6e}
meas tran prescaler_current avg i(vprescaler) from={POWER_SETTLE_S:.6e} to={stop:.6e}
meas tran counters_current avg i(vcounters) from={POWER_SETTLE_S:.6e} to={stop:.6e}
meas tran retimer_current avg i(vretimer) from={POWER_SETTLE_S:.6e} to={stop:.6e}
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(text)


def main():
    env = spice.signoff_env()
    corner, vdd, directory = env["corner"], env["vdd"], env["dir"]
    if corner not in WALK_HZ:
        raise RuntimeError(f"no divider frequencies for corner {corner}")
    required = WALK_HZ[corner]
    rows = []

    # Walk at a fixed frequency
    stage = spice.children_cpu()
    walk = Profile(WALK_HZ[corner], WALK_HZ[corner], 0)
    walk_step = 1 / (WALK_STEPS_PER_PERIOD * WALK_HZ[corner])
    first_load = find_first_load(env, "walk", walk, walk_step)
    wrong, judged, walk_results = 0, 0, None
    if first_load is None:
        first_load = walk.time_of(START_CYCLES / 2)
    loads, changes, stop = schedule(walk, first_load)
    deck = os.path.join(directory, "walk.sp")
    table_path = os.path.join(directory, "walk.dat")
    divider_deck(env, deck, walk, stop, changes, WORDS[0], table_path, walk_step)
    spice.run(deck)
    walk_table = measure.load_table(table_path)
    longest = (walk_table["time"].size - 1, "walk")
    walk_wrong, walk_judged, _ = judge("walk", walk, walk_table, vdd, first_load, loads, required, rows)
    wrong += walk_wrong
    judged += walk_judged
    margin = load_margin(walk_table, vdd, first_load, changes)
    print(f"walk took {spice.children_cpu() - stage:.0f} CPU-s, {longest[0]} accepted steps", file=sys.stderr)

    # Ramp the frequency while the ratio walks, and hold the top for the last fifth
    stage = spice.children_cpu()
    nominal = START_CYCLES / 2 + 0.8 * sum(WORDS)
    ramp_seconds = nominal / (0.5 * (RAMP_START_HZ + RAMP_TOP_HZ[corner]))
    ramp = Profile(RAMP_START_HZ, RAMP_TOP_HZ[corner], ramp_seconds)
    first_ramp_load = find_first_load(env, "ramp", ramp, RAMP_STEP[corner])
    if first_ramp_load is None:
        first_ramp_load = ramp.time_of(START_CYCLES / 2)
    loads, changes, stop = schedule(ramp, first_ramp_load)
    deck = os.path.join(directory, "ramp.sp")
    table_path = os.path.join(directory, "ramp.dat")
    divider_deck(env, deck, ramp, stop, changes, WORDS[0], table_path, RAMP_STEP[corner])
    spice.run(deck)
    ramp_table = measure.load_table(table_path)
    longest = max(longest, (ramp_table["time"].size - 1, "ramp"))
    ramp_wrong, ramp_judged, fmax = judge("ramp", ramp, ramp_table, vdd, first_ramp_load, loads, required, rows)
    wrong += ramp_wrong
    judged += ramp_judged
    margin = min(margin, load_margin(ramp_table, vdd, first_ramp_load, changes))
    print(f"ramp took {spice.children_cpu() - stage:.0f} CPU-s, {ramp_table['time'].size - 1} accepted steps",
          file=sys.stderr)

    # Setup slack of tc at the retimer over the walk
    stage = spice.children_cpu()
    setup = setup_times(env, WALK_HZ[corner])
    print(f"setup took {spice.children_cpu() - stage:.0f} CPU-s", file=sys.stderr)
    slack = retime_slack(walk_table, vdd, first_load, setup)

    # Start the prescaler from every power-up state
    stage = spice.children_cpu()
    start_periods, start_failures = start_check(env, WALK_HZ[corner])
    print(f"start took {spice.children_cpu() - stage:.0f} CPU-s", file=sys.stderr)

    # Power of each block at 1.12 GHz, where the budget is set
    power = {}
    if corner == "tt":
        deck = os.path.join(directory, "power.sp")
        power_deck(env, deck)
        log = spice.run(deck)
        power = {name: -spice.measured(log, f"{name}_current") * vdd * 1e3
                 for name in ("divbuf", "prescaler", "counters", "retimer")}

    # Report the cost, the longest run's steps since they do not depend on the machine
    print(f"simulations took {spice.children_cpu():.0f} CPU-s, the longest run ({longest[1]}) "
          f"{longest[0]} accepted steps", file=sys.stderr)

    # Write per-period results
    with open(os.path.join(directory, "periods.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "period", "start_ns", "end_frequency_mhz", "expected", "counted", "right"])
        writer.writerows(rows)

    print(f"wrong_periods = {wrong}")
    print(f"periods = {judged}")
    print(f"fmax_mhz = {fmax / 1e6:.1f}")
    if math.isfinite(slack):
        print(f"retime_slack_ps = {slack * 1e12:.1f}")
    if math.isfinite(margin):
        print(f"load_margin_ns = {margin * 1e9:.2f}")
    print(f"start_ring_periods = {start_periods}")
    print(f"start_failures = {start_failures}")
    for name, value in power.items():
        print(f"{name}_mw = {value:.3f}")

    if judged < MIN_PERIODS:
        print(f"only {judged} periods judged, {MIN_PERIODS} needed", file=sys.stderr)
        return 1
    # Fail on a missing slack only where the divider counts right, since a broken
    # divider already fails through wrong_periods and may never move tc at all.
    if not math.isfinite(slack):
        print("no tc change was sampled in the walk, so retime_slack_ps is not measured", file=sys.stderr)
        if wrong == 0:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
