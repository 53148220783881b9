"""Lock judgement of loop waveforms"""

import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from cindel import measure
from model import parameters


def edges(table, vdd, names):
    """Reference, feedback and ring rising edges at mid-supply."""
    waves = measure.load_table(table)
    time = waves["time"]
    ref_name, fb_name, vtune_name, ring_name = names
    found = {
        "ref": measure.crossings(time, waves[ref_name], 0.5 * vdd, "rise"),
        "fb": measure.crossings(time, waves[fb_name], 0.5 * vdd, "rise"),
        "ring": measure.crossings(time, waves[ring_name], 0.5 * vdd, "rise"),
    }
    return waves, found


def judge(table, vdd, ratio, names):
    """Lock decision, settle time and the per-cycle phase error of one run."""
    waves, found = edges(table, vdd, names)
    decision = measure.lock_decision(
        found["ref"], found["fb"], found["ring"], ratio,
        window=parameters.WINDOW_S, cycles=parameters.LOCK_CYCLES,
    )
    times, errors = measure.phase_errors(found["ref"], found["fb"])
    decision["times"] = times
    decision["errors"] = errors
    decision["waves"] = waves
    decision["edges"] = found
    return decision


def write_lock_table(path, decision, vtune_name):
    """Time, vtune and phase error at each reference edge, for a plot."""
    waves = decision["waves"]
    vtune = numpy.interp(decision["times"], waves["time"], waves[vtune_name])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "vtune_v", "phase_error_s"])
        for time, voltage, error in zip(decision["times"], vtune, decision["errors"]):
            writer.writerow([f"{time:.6e}", f"{voltage:.5f}", f"{error:.4e}"])
