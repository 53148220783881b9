"""Relock assist packets"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import parameters

WALKER = os.path.join(ROOT, "rtl", "cindel_ratio_walker.sv")
RATIOS = range(14, 29)


def packet_seconds(ratio):
    """Packet that moves vtune by one ratio step, C fref / (Kvco Icp) at the code for ratio.

    The code gives Icp = 2 uA x 22 N fref / fc and Kvco is LOOP_KVCO_PER_HZ fc per volt,
    so the band's centre drops out and T = C / (LOOP_KVCO_PER_HZ x 44 uA x N).
    """
    if ratio <= 0:
        raise ValueError(f"ratio {ratio} is not positive")
    unit = parameters.LOOP_KVCO_PER_HZ * parameters.PUMP_UNIT_A * parameters.PUMP_CODE_AT_CENTRE
    return parameters.FILTER_TOTAL_F / (unit * ratio)


def packet_half_cycles(ratio, quantum=None):
    """Packet length in half reference cycles, rounded to the quantum (1 half or 2 for whole cycles)."""
    quantum = parameters.ASSIST_QUANTUM_HALF_CYCLES if quantum is None else quantum
    if quantum not in (1, 2):
        raise ValueError(f"quantum {quantum} is neither a half nor a whole cycle")
    halves = packet_seconds(ratio) * 2 * parameters.REFERENCE_HZ / quantum
    return quantum * int(math.floor(halves + 0.5))


def packet(change_s, ratio, target):
    """(start, stop, sign) of the packet for a step from ratio to target.

    change_s is the falling reference edge where the walker presents the new ratio,
    half a cycle after the rising edge that takes the step. The packet starts
    ASSIST_DELAY_CYCLES after that rising edge, past the counters' load, and lasts the
    table's half cycles for the new ratio. sign is +1 (assist_up) for a step up.
    """
    if abs(target - ratio) != 1:
        raise ValueError(f"step from {ratio} to {target} is not a step of one")
    half = 0.5 * parameters.reference_period()
    step_edge = change_s - half
    start = step_edge + 2 * parameters.ASSIST_DELAY_CYCLES * half
    return start, start + packet_half_cycles(target) * half, 1 if target > ratio else -1


def walker_rule(path=WALKER):
    """The walker's packet table {ratio: half cycles} and its delay in cycles, read from its source.

    The walker gives its lengths in whole cycles, two half cycles each.
    """
    with open(path) as handle:
        text = handle.read()
    delay = re.findall(r"localparam\s+logic\s+\[\d+:0\]\s+ASSIST_DELAY\s*=\s*\d+'d(\d+)\s*;", text)
    table = {int(ratio): 2 * int(cycles)
             for ratio, cycles in re.findall(r"5'd(\d+):\s+packet_cycles\s*=\s*2'd(\d+)\s*;", text)}
    if len(delay) != 1:
        raise ValueError(f"{path} holds no single ASSIST_DELAY")
    if sorted(table) != list(RATIOS):
        raise ValueError(f"{path} gives packet lengths for {sorted(table)}, not 14 to 28")
    return table, int(delay[0])
