"""Cindel transistor loop bench"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import spice
from model import lock, parameters, run, tuning

STOP_S = 2.5e-6
STEPS_PER_RING_PERIOD = 50

# Relax reltol for the long run, the steps stay at their maximum anyway
RELTOL = 5e-3


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main():
    setting_env = spice.signoff_env()
    folder = setting_env["dir"]
    header = setting_env["header"]
    netlist = setting_env["netlist"]
    vdd = setting_env["vdd"]
    ratio = parameters.RATIO
    progress(f"loop bench at {setting_env['corner']}, vdd {vdd:g} V, N = {ratio}")

    # Measure the ring's tuning and pick band, pump code and lock voltage
    setting = tuning.choose_band(folder, header, vdd, ratio, netlist=netlist)
    progress(f"band {setting['band']}, fc {setting['fc_hz'] / 1e6:.1f} MHz, ICP code {setting['icp']}, "
             f"lock voltage {setting['vlock']:.3f} V")

    # Run the transistor loop from a 2 ns phase error
    max_step = 1.0 / (STEPS_PER_RING_PERIOD * ratio * parameters.REFERENCE_HZ)
    decision = run.run_loop(folder, setting, list(run.deck.SWAPS), STOP_S, max_step, header,
                            netlist=netlist, assembly=True, reltol=RELTOL, tag="loop_transistors")
    lock.write_lock_table(os.path.join(folder, "lock.csv"), decision, decision["names"][2])
    progress(f"ring periods in the last {parameters.LOCK_CYCLES} reference cycles: "
             f"{' '.join(str(count) for count in decision['counts'])}")

    # Report figures from the schematic run
    settle = decision["settle_s"]
    print(f"locked = {int(decision['locked'])}")
    print(f"settle_us = {settle * 1e6:.3f}" if math.isfinite(settle) else "settle_us = nan")
    print(f"worst_error_ps = {decision['worst_error_s'] * 1e12:.1f}")
    print(f"cpu_s = {decision['cpu_s']:.0f}")
    print(f"band = {setting['band']}")
    print(f"fc_mhz = {setting['fc_hz'] / 1e6:.1f}")
    print(f"icp_code = {setting['icp']}")
    print(f"vlock_v = {setting['vlock']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
