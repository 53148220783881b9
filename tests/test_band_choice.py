"""Band choice tests"""

import os
import re
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))

from model import behavioural, parameters, tuning  # noqa: E402
import power  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
WINDOW_RTL = os.path.join(ROOT, "rtl", "cindel_window.sv")
VOLTAGES = numpy.linspace(0.45, 1.35, 9)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def vco_centres(corner):
    """Band centres in Hz that the vco bench measured at a corner, from the committed table."""
    with open(os.path.join(CASES, f"band_centres_{corner}.txt")) as handle:
        found = re.findall(r"^centre_b(\d+)_mhz = ([0-9.]+)$", handle.read(), re.MULTILINE)
    return {int(band): float(value) * 1e6 for band, value in found}


def band_curve(centre):
    """Nine-point curve through centre at vmid with a falling gain, as a measured band has."""
    return VOLTAGES.copy(), centre * (1 + 0.55 * (VOLTAGES - 0.9) - 0.1 * (VOLTAGES - 0.9) ** 2)


class Bench:
    """Measurement stand-ins that answer from a table of centres and count what was asked."""

    def __init__(self, centres, point_scale=1.0):
        self.centres = centres
        self.point_scale = point_scale
        self.curves = []
        self.points = []

    def measure_points(self, folder, tag, header, includes, points, vdd, known=None):
        self.points += [band for band, _ in points]
        return self.point_scale * numpy.array([numpy.interp(vtune, *band_curve(self.centres[band]))
                                               for band, vtune in points])

    def measure_curves(self, folder, header, netlist, vdd, bands, tag="tuning"):
        self.curves += list(bands)
        return {band: band_curve(self.centres[band]) for band in bands}


def install(monkeypatch, centres, point_scale=1.0):
    bench = Bench(centres, point_scale)
    monkeypatch.setattr(tuning, "measure_points", bench.measure_points)
    monkeypatch.setattr(tuning.tuning, "measure_curves", bench.measure_curves)
    return bench


# The logic's window test

def window_bench(path, counts, ratios):
    """Icarus testbench that prints the window's answer for every count and ratio."""
    lines = ["`timescale 1ns / 1ps", "module window_tb;", "    logic [12:0] centre;", "    logic [4:0] ratio;",
             "    logic in_window, too_fast;", "    logic [12:0] distance;",
             "    cindel_window dut (.centre(centre), .ratio(ratio), .in_window(in_window), .too_fast(too_fast),"
             " .distance(distance));", "    initial begin"]
    for ratio in ratios:
        for count in counts:
            lines += [f"        centre = 13'd{count}; ratio = 5'd{ratio}; #1;",
                      '        $display("%0d %0d %0d %0d %0d", centre, ratio, in_window, too_fast, distance);']
    lines += ["        $finish;", "    end", "endmodule"]
    path.write_text("\n".join(lines) + "\n")


def test_window_test_matches_the_logic(tmp_path):
    progress("window test of the model against rtl/cindel_window.sv in Icarus, counts 300 to 1000, N = 14 to 28")
    counts = range(300, 1001)
    ratios = range(14, 29)
    bench = tmp_path / "window_tb.sv"
    window_bench(bench, counts, ratios)
    image = tmp_path / "window.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), WINDOW_RTL, str(bench)], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(int(word) for word in line.split()) for line in text.splitlines() if re.match(r"^\d+ \d+ ", line)]
    assert len(rows) == len(counts) * len(ratios)
    mismatches = [(count, ratio) for count, ratio, inside, _, _ in rows
                  if behavioural.in_window(ratio, count * parameters.REFERENCE_HZ / 32) != bool(inside)]
    progress(f"{len(rows)} cases, {sum(row[2] for row in rows)} inside, {len(mismatches)} disagree")
    assert mismatches == []


# The logic's choice among measured centres

@pytest.mark.parametrize("corner, ratio, band", [("ff", 28, 5), ("ff", 21, 9), ("ff", 14, 15),
                                                 ("ss", 28, 0), ("ss", 21, 2), ("ss", 14, 7)])
def test_nearest_band_of_the_measured_centres(corner, ratio, band):
    progress(f"search at {corner}, N = {ratio}")
    centres = vco_centres(corner)
    assert len(centres) == 16
    assert behavioural.nearest_band(centres, ratio) == band


def test_nearest_band_in_both_orders():
    progress("nearest centre whatever the order of the table")
    centres = {4: 1180e6, 5: 1100e6}
    assert behavioural.nearest_band(centres, 28) == 5
    assert behavioural.nearest_band(dict(reversed(list(centres.items()))), 28) == 5
    swapped = {4: 1140e6, 5: 1080e6}
    assert behavioural.nearest_band(swapped, 28) == 4
    assert behavioural.nearest_band(dict(reversed(list(swapped.items()))), 28) == 4


def test_nearest_band_keeps_to_the_window():
    progress("a nearer centre outside the window loses to one inside")
    # 1120 / 0.85 = 1317.6 MHz and 1120 / 1.06 = 1056.6 MHz bound the window of N = 28
    assert behavioural.nearest_band({3: 1330e6, 4: 1050e6}, 28) is None
    assert behavioural.nearest_band({3: 1310e6, 4: 1050e6}, 28) == 3
    assert behavioural.nearest_band({}, 28) is None


def test_search_band_agrees_with_nearest_band():
    progress("the model's search over fitted curves gives the same band")
    centres = vco_centres("ff")
    fits = {"vdd": 1.8, "curves": {band: band_curve(centre) for band, centre in centres.items()}}
    for ratio in range(14, 29):
        assert behavioural.search_band(fits, ratio) == behavioural.nearest_band(centres, ratio)


# Walk to the straddling pair

def test_next_centre_walks_towards_the_target():
    progress("walk from the measured bands to the pair around the target")
    assert tuning.next_centre({4: 1000e6}, 1120e6) == 3
    assert tuning.next_centre({4: 1200e6}, 1120e6) == 5
    assert tuning.next_centre({4: 1200e6, 5: 1150e6}, 1120e6) == 6
    assert tuning.next_centre({4: 1200e6, 5: 1100e6}, 1120e6) is None
    assert tuning.next_centre({5: 1100e6, 4: 1200e6}, 1120e6) is None


def test_next_centre_stops_at_the_bank_ends():
    progress("no band beyond 0 or 15")
    assert tuning.next_centre({0: 1000e6}, 1120e6) is None
    assert tuning.next_centre({15: 1200e6}, 1120e6) is None


def test_next_centre_refuses_a_gap():
    progress("measured bands with a gap")
    with pytest.raises(ValueError):
        tuning.next_centre({3: 1300e6, 5: 1000e6}, 1120e6)


# The shared choice with stand-in measurements

def test_choice_follows_the_search_where_the_prediction_misses(tmp_path, monkeypatch):
    progress("ss, N = 14: predicted band 6, the logic settles on band 7")
    centres = vco_centres("ss")
    assert tuning.predict_band(centres[0], centres[15], 560e6) == 6
    bench = install(monkeypatch, centres)
    setting = tuning.choose_band(str(tmp_path), "header", 1.8, 14, candidates=1)
    assert setting["band"] == 7
    assert bench.curves == [6, 7]
    assert bench.points == [0, 15, 7]
    assert setting["fc_hz"] == pytest.approx(centres[7], rel=1e-9)
    assert setting["icp"] == parameters.pump_code(14, centres[7])
    assert setting["vlock"] == pytest.approx(numpy.interp(560e6, *band_curve(centres[7])[::-1]), abs=1e-6)


def test_choice_keeps_the_predicted_band_where_it_is_nearest(tmp_path, monkeypatch):
    progress("ff, N = 28: the predicted band 5 is the logic's, one more centre is measured")
    centres = vco_centres("ff")
    bench = install(monkeypatch, centres)
    setting = tuning.choose_band(str(tmp_path), "header", 1.89, 28, candidates=1)
    assert setting["band"] == 5
    assert bench.curves == [5]
    assert bench.points == [0, 15, 4]


def test_choice_with_no_window_fails(tmp_path, monkeypatch):
    progress("a bank whose windows all miss N = 28")
    # 1120 / 0.85 = 1317.6 MHz and 1120 / 1.06 = 1056.6 MHz bound the window, between bands 0 and 1
    centres = {band: 1040e6 * 0.9 ** (band - 1) for band in range(1, 16)}
    centres[0] = 1400e6
    install(monkeypatch, centres)
    with pytest.raises(RuntimeError):
        tuning.choose_band(str(tmp_path), "header", 1.8, 28, candidates=1)


def test_choice_whose_band_misses_the_target_fails(tmp_path, monkeypatch):
    progress("a chosen band whose curve does not reach the target")
    centres = vco_centres("ff")
    install(monkeypatch, centres)
    monkeypatch.setattr(tuning.tuning, "measure_curves",
                        lambda folder, header, netlist, vdd, bands, tag="tuning":
                        {band: (VOLTAGES, centres[band] * numpy.linspace(0.995, 1.0, 9)) for band in bands})
    with pytest.raises(RuntimeError):
        tuning.choose_band(str(tmp_path), "header", 1.89, 28, candidates=1)


# Power bench

def test_power_bench_locks_in_the_searched_band(tmp_path, monkeypatch):
    progress("power bench at ff takes band 5, the logic's, and refines its voltage on that band")
    centres = vco_centres("ff")

    # Run the single points 0.3 % faster than the curves, as two deck kinds differ
    bench = install(monkeypatch, centres, point_scale=1.003)
    band, centre, vtune = power.lock_point(str(tmp_path), "header", "cells.spice", 1.89)
    assert band == 5
    assert centre == pytest.approx(centres[5], rel=1e-9)
    assert bench.points[-2:] == [5, 5]
    voltages, frequencies = band_curve(centres[5])
    assert 1.003 * numpy.interp(vtune, voltages, frequencies) == pytest.approx(1120e6, rel=2e-4)


def test_power_bench_keeps_a_first_guess_that_hits(tmp_path, monkeypatch):
    progress("power bench whose first guess already runs at N fref")
    bench = install(monkeypatch, vco_centres("ff"))
    band, _, vtune = power.lock_point(str(tmp_path), "header", "cells.spice", 1.89)
    voltages, frequencies = band_curve(vco_centres("ff")[5])
    assert band == 5
    assert numpy.interp(vtune, voltages, frequencies) == pytest.approx(1120e6, rel=1e-6)
    assert bench.points[-1] == 5
