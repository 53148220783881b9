"""Tuning plot tests"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402


def write_table(path, bands):
    """A tuning table of {band: [(vtune, MHz), ...]}, points in the order given."""
    with open(path, "w") as handle:
        handle.write("band,vtune_v,frequency_mhz\n")
        for band, points in bands.items():
            for vtune, frequency in points:
                handle.write(f"{band},{vtune:.4f},{frequency:.3f}\n")
    return str(path)


def line(centre, count):
    """count points of a band rising 0.5 of its centre per volt from 0.45 to 1.35 V."""
    step = 0.9 / (count - 1)
    return [(0.45 + index * step, centre * (1 + 0.5 * (index * step - 0.45))) for index in range(count)]


def test_band_points_sort_each_band_by_vtune(tmp_path):
    print("points of two bands, written falling, read back rising")
    table = write_table(tmp_path / "vco.csv", {0: line(1000, 3)[::-1], 1: line(800, 3)})
    points = plots.band_points(table, 3)
    assert sorted(points) == [0, 1]
    assert points[0][0] == pytest.approx([0.45, 0.9, 1.35])
    assert points[0][1] == pytest.approx([775.0, 1000.0, 1225.0])


def test_tuning_plot_draws_curves_and_points(tmp_path):
    print("three points of every band and nine-point curves of two")
    vco = write_table(tmp_path / "vco.csv", {band: line(1000 - 100 * band, 3) for band in range(4)})
    model = write_table(tmp_path / "model.csv", {band: line(1000 - 100 * band, 9) for band in (1, 2)})
    target = tmp_path / "tuning.png"
    plots.tuning_plot(vco, model, str(target))
    assert target.stat().st_size > 1000


def test_tuning_plot_refuses_short_or_foreign_bands(tmp_path):
    print("a band with two points, a curve of fewer than nine, or a curve of a band without points fails")
    good = write_table(tmp_path / "good.csv", {band: line(1000 - 100 * band, 3) for band in range(2)})
    model = write_table(tmp_path / "model.csv", {1: line(900, 9)})
    short = write_table(tmp_path / "short.csv", {0: line(1000, 3), 1: line(900, 2)})
    with pytest.raises(ValueError):
        plots.tuning_plot(short, model, str(tmp_path / "a.png"))
    with pytest.raises(ValueError):
        plots.tuning_plot(good, write_table(tmp_path / "five.csv", {1: line(900, 5)}), str(tmp_path / "b.png"))
    with pytest.raises(ValueError):
        plots.tuning_plot(good, write_table(tmp_path / "other.csv", {7: line(500, 9)}), str(tmp_path / "c.png"))
    with pytest.raises(FileNotFoundError):
        plots.tuning_plot(str(tmp_path / "missing.csv"), model, str(tmp_path / "d.png"))


def test_tuning_plot_needs_both_tables():
    print("the tuning plot with one table is a usage error")
    assert plots.main(["tuning", "vco.csv", "tuning.png"]) == 2
    assert plots.main(["noise", "a.csv", "b.csv", "c.png"]) == 2
