"""Cindel loop bench"""

import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import spice
from model import lock, parameters, run

# Run the specification's two-run form, because the transistor loop needs 1.3 to 1.9 us
# to settle and hold, over 30 minutes a corner on a slow machine. The settling run uses
# the behavioural model fitted at the corner, and ten reference cycles run on
# transistors from the same start.
TRANSISTOR_CYCLES = 10
SETTLE_RUN_S = 2.5e-6

# Keep 50 steps a ring period, because the simulated ring slows with a coarser step.
# At tt it ran 0.09 % slower at 40 steps and 0.38 % at 25, which moved the transistor
# phase errors by up to 70 and 290 ps.
STEPS_PER_RING_PERIOD = 50

# Relax reltol for the transistor run, whose steps stay at their maximum anyway
RELTOL = 5e-3


def progress(text):
    print(text, file=sys.stderr, flush=True)


def write_agreement_table(path, times, transistor_errors, model_errors):
    """Cycle, time and both phase errors, for a plot of the comparison."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_s", "transistor_error_s", "model_error_s"])
        for cycle, (time, first, second) in enumerate(zip(times, transistor_errors, model_errors)):
            writer.writerow([cycle, f"{time:.6e}", f"{first:.4e}", f"{second:.4e}"])


def main():
    setting_env = spice.signoff_env()
    folder = setting_env["dir"]
    header = setting_env["header"]
    netlist = setting_env["netlist"]
    vdd = setting_env["vdd"]
    ratio = parameters.RATIO
    progress(f"loop bench at {setting_env['corner']}, vdd {vdd:g} V, N = {ratio}")

    # Measure the band in use and pick pump code and lock voltage
    before = spice.children_cpu()
    setting = run.choose_setting(folder, header, netlist, vdd, ratio)
    tuning_cpu = spice.children_cpu() - before
    progress(f"band {setting['band']}, fc {setting['fc_hz'] / 1e6:.1f} MHz, ICP code {setting['icp']}, "
             f"lock voltage {setting['vlock']:.4f} V, tuning {tuning_cpu:.0f} s")

    # Run ten cycles on transistors from a 2 ns phase error
    max_step = 1.0 / (STEPS_PER_RING_PERIOD * ratio * parameters.REFERENCE_HZ)
    transistors = run.run_loop(folder, setting, list(run.deck.SWAPS), None, max_step, header,
                               netlist=netlist, assembly=True, reltol=RELTOL, tag="loop_transistors",
                               cycles=TRANSISTOR_CYCLES)
    errors = transistors["errors"]
    progress(f"transistors: ring periods a cycle {' '.join(str(count) for count in transistors['counts'])}")
    progress("transistors: phase error (ps) " + " ".join(f"{error * 1e12:.0f}" for error in errors))
    progress(f"transistors: vtune moved {transistors['correction_v'] * 1e3:+.2f} mV over the first cycle, "
             f"{transistors['steps']} steps in {transistors['cpu_s']:.0f} s")

    # Fit the model at the corner and run it from the same start until it settles
    before = spice.children_cpu()
    fits = run.model_fits(folder, header, netlist, setting, transistors["free_running_hz"])
    fits_cpu = spice.children_cpu() - before
    model = run.run_model(folder, fits, setting, float(errors[0]), SETTLE_RUN_S, header, netlist)
    lock.write_lock_table(os.path.join(folder, "lock.csv"), model, model["names"][2])
    progress(f"model: ring periods in the last {parameters.LOCK_CYCLES} cycles "
             f"{' '.join(str(count) for count in model['counts'])}, {model['steps']} steps in {model['cpu_s']:.0f} s")

    # Compare both responses over the transistor cycles
    # Both runs start from the same preset, band and code, and the model's curve passes
    # through the frequency that the transistor ring ran at before its first reference
    # edge, so both see the same 2 ns step with the same frequency error on top.
    model_errors = lock.cycle_errors(model["edges"]["ref"], model["edges"]["fb"], errors.size)
    agreement = lock.agreement_pct(errors, model_errors, parameters.PHASE_STEP_S)
    write_agreement_table(os.path.join(folder, "agreement.csv"), transistors["times"], errors, model_errors)
    progress("model: phase error (ps) " + " ".join(f"{error * 1e12:.0f}" for error in model_errors))

    # Report each figure under the name of its run
    # Lock stands for the closed transistor loop only where both runs hold up: the model
    # settles and holds, and every transistor cycle has N ring periods and a correction
    # of the right sign.
    locked = model["locked"] and transistors["count_right"] and transistors["correction_right"]
    wrong_counts = int((transistors["counts"] != ratio).sum())
    settle = model["settle_s"]
    print(f"locked = {int(locked)}")
    print(f"model_locked = {int(model['locked'])}")
    print(f"model_settle_us = {settle * 1e6:.3f}" if math.isfinite(settle) else "model_settle_us = nan")
    print(f"model_worst_error_ps = {model['worst_error_s'] * 1e12:.1f}")
    print(f"transistor_cycles = {transistors['counts'].size}")
    print(f"transistor_wrong_counts = {wrong_counts}")
    print(f"transistor_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"transistor_last_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"transistor_correction_mv = {transistors['correction_v'] * 1e3:.3f}")
    print(f"agreement_pct = {agreement:.1f}")
    print(f"steps = {transistors['steps']}")
    print(f"cpu_s = {transistors['cpu_s']:.0f}")
    print(f"probe_cpu_s = {transistors['probe_cpu_s']:.0f}")
    print(f"tuning_cpu_s = {tuning_cpu:.0f}")
    print(f"fits_cpu_s = {fits_cpu:.0f}")
    print(f"model_steps = {model['steps']}")
    print(f"model_cpu_s = {model['cpu_s']:.0f}")
    print(f"band = {setting['band']}")
    print(f"fc_mhz = {setting['fc_hz'] / 1e6:.1f}")
    print(f"icp_code = {setting['icp']}")
    print(f"vlock_v = {setting['vlock']:.4f}")
    print(f"free_running_mhz = {transistors['free_running_hz'] / 1e6:.2f}")
    print(f"curve_offset_mv = {fits['curve_offset_v'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
