"""Prescaler modulus sequence"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cindel import measure, spice  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider  # noqa: E402

# Clock the prescaler at the top of the divider bench's ramp, 1.45 GHz at ss and 2 GHz at tt and ff
CLOCK_HZ = divider.RAMP_TOP_HZ
# Ratios whose modulus sequences the run walks, every swallow count, then a run of eight fives
WORDS = list(range(14, 29)) + [15, 15, 14]
# Periods of four before the first ratio, from the state that the run starts in
LEAD_PERIODS = 3
# Ring periods from a sampling edge to the change of mc, between two ring edges and 1.5 periods
# ahead of the next sampling edge at modulus 4
MC_DELAY_PERIODS = 2.5
# Ring periods run past the last sampling edge, so that its pout edge is seen
TAIL_PERIODS = 3
# Start the prescaler just after a sampling edge with mc low, at q1b = 1, q2b = 1 and q3 = 0
START_STATE = {"q1b": 1, "q2b": 1, "q3": 0}
STEPS_PER_PERIOD = divider.WALK_STEPS_PER_PERIOD


def moduli(words):
    """Prescaler moduli that the counters ask for, NB = N mod 4 fives then NA - NB fours for each word."""
    sequence = []
    for word in words:
        if not 14 <= word <= 28:
            raise ValueError(f"ratio {word} lies outside 14 to 28")
        swallows, periods = word % 4, word // 4
        sequence += [5] * swallows + [4] * (periods - swallows)
    return sequence


def sampling_edges(sequence, lead=LEAD_PERIODS):
    """Ring edges, counted from 1, at which the prescaler samples mc, one for each lead period and modulus.

    The run starts in the state that a sampling edge with mc low leaves, as if at edge 0, so the
    lead's edges come every 4 ring edges and each later one follows the modulus that the one
    before it took. Each sampling edge also launches a pout edge, and the last ends the run."""
    edges = [0]
    for modulus in [4] * lead + list(sequence):
        if modulus not in (4, 5):
            raise ValueError(f"modulus {modulus} is neither 4 nor 5")
        edges.append(edges[-1] + modulus)
    return edges


def mc_changes(sequence, frequency, vdd, lead=LEAD_PERIODS):
    """PWL points of mc, set for each sampling edge after the one before it.

    The ring's k-th rising edge comes (k - 0.75) periods after the start, before the buffer's
    delay, and each level changes MC_DELAY_PERIODS ring periods after the previous sampling edge."""
    moduli_run = [4] * lead + list(sequence)
    edges = sampling_edges(sequence, lead)
    points = [(0.0, 0.0)]
    level = 0
    for index in range(1, len(moduli_run)):

        # Set the level that the sampling edge at edges[index] takes
        wanted = 1 if moduli_run[index] == 5 else 0
        if wanted != level:
            time = (edges[index - 1] + MC_DELAY_PERIODS - 0.75) / frequency
            points.append((time, level * vdd))
            points.append((time + divider.EDGE, wanted * vdd))
            level = wanted
    return points


def judge(ring_edges, pout_edges, sampling):
    """Judge each pout period by where its two edges fall among the ring edges.

    A pout edge is due right after its sampling edge, with that many ring edges before it, so a
    period is right only where both of its edges are due, and then it also holds the right
    count. Every due period is judged, a missing one as wrong, and so is every extra one."""
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    pout_edges = numpy.asarray(pout_edges, dtype=float)
    if ring_edges.size < 2:
        raise ValueError("the ring has fewer than two edges")
    if numpy.any(numpy.diff(ring_edges) <= 0) or numpy.any(numpy.diff(pout_edges) <= 0):
        raise ValueError("edges must rise in time")
    positions = numpy.searchsorted(ring_edges, pout_edges, side="left")
    due = list(sampling[1:])
    periods = max(len(due) - 1, pout_edges.size - 1)
    wrong = 0
    for k in range(periods):
        right = (k + 1 < len(due) and k + 1 < positions.size
                 and positions[k] == due[k] and positions[k + 1] == due[k + 1])
        wrong += 0 if right else 1
    return wrong, periods, positions


def modulus_deck(env, path, frequency, sequence, table):
    """Buffered ring, the prescaler with its loads, mc from a PWL and the state set by .ic."""
    vdd = env["vdd"]
    edges = sampling_edges(sequence)
    stop = (edges[-1] + TAIL_PERIODS - 0.75) / frequency
    step = 1 / (STEPS_PER_PERIOD * frequency)
    phase = f"({frequency:.6e}*time + 0.25)"
    mc_points = " ".join(f"{t:.6e} {v:.4f}" for t, v in mc_changes(sequence, frequency, vdd))
    state = " ".join(f"v(xprescaler.{node})={level * vdd}" for node, level in START_STATE.items())
    lines = [divider.header_lines(env, "Prescaler modulus").rstrip(), f"vsupply vdd 0 {vdd}",
             f"bstim_p src_p 0 v={{{vdd / 2}*(1+tanh({divider.SHAPE}*sin(2*pi*{phase})))}}",
             f"bstim_n src_n 0 v={{{vdd / 2}*(1-tanh({divider.SHAPE}*sin(2*pi*{phase})))}}"]
    lines += divider.buffer_lines("") + [
        "xprescaler vdd 0 ck mc pout ph prescaler",
        f"vmc mc_source 0 pwl({mc_points})",
        f"rmc mc_source mc {divider.WORD_OHMS}",
        "Cw_mc mc 0 5f",
        "Cw_pout pout 0 5f",
        "Cw_ph ph 0 5f",
        "xretimer vdd 0 ck ph 0 fb retimer",
        "Cw_fb fb 0 8f",
        # Load pout with the counters' clock input stage
        "xcounter_load_p counter_load pout vdd vdd sky130_fd_pr__pfet_01v8 "
        "w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        "xcounter_load_n counter_load pout 0 0 sky130_fd_pr__nfet_01v8 "
        "w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
        "Cw_counter_load counter_load 0 8f",
        f".ic {state}",
        f".option method=trap {divider.SOLVER}", ".control", "set num_threads=1",
        f"tran {step:.3e} {stop:.6e}", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} v(ck) v(pout) v(mc)", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    env = spice.signoff_env()
    corner, vdd, directory = env["corner"], env["vdd"], env["dir"]
    if corner not in CLOCK_HZ:
        raise RuntimeError(f"no prescaler clock for corner {corner}")
    frequency = CLOCK_HZ[corner]

    # Run the modulus sequence
    sequence = moduli(WORDS)
    sampling = sampling_edges(sequence)
    deck = os.path.join(directory, "modulus.sp")
    table_path = os.path.join(directory, "modulus.dat")
    modulus_deck(env, deck, frequency, sequence, table_path)
    spice.run(deck)
    table = measure.load_table(table_path)

    # Judge every pout period
    ring = divider.edges(table, "v(ck)", vdd)
    pout = divider.edges(table, "v(pout)", vdd)
    wrong, periods, positions = judge(ring, pout, sampling)
    first = f"after ring edge {positions[0]}, due after {sampling[1]}" if positions.size else "never"
    print(f"modulus: first pout edge {first}", file=sys.stderr)
    print(f"modulus: {periods} periods judged at {frequency / 1e6:.0f} MHz, {max(pout.size - 1, 0)} seen, "
          f"{wrong} wrong, {sequence.count(5)} due at modulus 5", file=sys.stderr)
    print(f"simulations took {spice.children_cpu():.0f} CPU-s, {table['time'].size - 1} accepted steps",
          file=sys.stderr)

    # Write where each pout edge was due and where it came
    with open(os.path.join(directory, "moduli.csv"), "w") as handle:
        handle.write("edge,due_after_ring_edge,came_after_ring_edge\n")
        for k in range(max(len(sampling) - 1, positions.size)):
            due = sampling[k + 1] if k + 1 < len(sampling) else ""
            came = positions[k] if k < positions.size else ""
            handle.write(f"{k},{due},{came}\n")

    print(f"wrong_periods = {wrong}")
    print(f"periods = {periods}")
    print(f"swallows = {sequence.count(5)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
