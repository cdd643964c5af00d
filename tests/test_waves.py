import numpy as np
import pytest

from halfrail import waves
from halfrail.waves import MeasureError


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_read_table_round_trip(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    table = waves.read_table(path)
    assert list(table["v(a)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", [
    "",                                        # empty
    "t v(a)\n0 1\n1 2\n",                      # no time header
    "time v(a)\n0 1\n",                        # one sample
    "time v(a)\n0 1\n1e-9 x\n",                # garbled value
    "time v(a)\n0 1\n1e-9 2 3\n",              # ragged row
    "time v(a)\n0 1\n1e-9 nan\n",              # not finite
    "time v(a)\n1e-9 1\n0 2\n",                # time backwards
])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waves.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "none.txt")


def test_rising_edges_of_square_wave():
    time = np.linspace(0, 90e-9, 9001)
    square = np.where((time % 25e-9) < 12.5e-9, 1.2, 0.0)
    edges = waves.rising_edges(time, square, 0.6)
    # edges at 25, 50 and 75 ns, never at falling edges
    assert np.allclose(edges, [25e-9, 50e-9, 75e-9], atol=2e-11)


def test_mean_and_ripple_of_sine_over_whole_periods():
    time = np.linspace(0, 1e-6, 20001)
    signal = 1.2 + 0.02 * np.sin(2 * np.pi * 10e6 * time)
    assert waves.mean(time, signal, 0.2e-6, 0.7e-6) == pytest.approx(1.2, abs=1e-6)
    assert waves.peak_to_peak(time, signal, 0.2e-6, 0.7e-6) == pytest.approx(0.04, rel=1e-3)


def test_mean_of_ramp_is_its_midpoint():
    time = np.linspace(0, 1.0, 11)
    assert waves.mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_whole_periods_needs_two_edges():
    assert waves.whole_periods([1.0, 2.0, 3.0, 4.0], 1.5, 3.5) == (2.0, 3.0)
    with pytest.raises(MeasureError):
        waves.whole_periods([1.0, 2.0], 1.5, 3.5)


def test_running_mean_of_step():
    time = np.linspace(0, 2.0, 2001)
    step = np.where(time >= 1.0, 1.0, 0.0)
    mean_time, mean_value = waves.running_mean(time, step, 0.5)
    assert mean_value[np.searchsorted(mean_time, 1.25)] == pytest.approx(0.5, abs=2e-3)
    assert mean_value[-1] == pytest.approx(1.0)


def test_settle_time():
    time = np.arange(6.0)
    values = np.array([0, 5, 0, 1, 1, 1.0])
    assert waves.settle_time(time, values, 0.5, 1.5) == 3.0
    assert waves.settle_time(time, values[::-1], 0.5, 1.5) == np.inf
