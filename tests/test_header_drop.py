import numpy as np
import pytest

import header_drop
from header_drop import DropError

PERIOD = 1 / 32768


def record(tmp_path, spike_charge=1e-12, leakage=20e-9):
    """A clock with its edges and a triangular current spike of known charge after each one."""
    time = np.arange(0, 200e-6, 1e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0) * (time >= 25e-6)
    current = np.full_like(time, leakage)
    width = 10e-9
    for edge in header_drop.clock_edges(time, clock):
        after = (time >= edge) & (time < edge + width)
        current[after] += 2 * spike_charge / width * (1 - (time[after] - edge) / width)
    path = tmp_path / "current.dat"
    np.savetxt(path, np.column_stack([time, -current, time, clock]))
    return path


def test_edges_of_a_clock_are_found():
    time = np.linspace(0, 100e-6, 10001)
    clock = np.where((time % 30e-6) < 15e-6, 1.0, 0.0)
    edges = header_drop.clock_edges(time, clock)
    assert len(edges) == 6
    assert edges[1] == pytest.approx(30e-6, abs=2e-8)


def test_charge_above_the_leakage_is_found(tmp_path):
    time, current, clock = header_drop.read_current(record(tmp_path))
    figures = header_drop.edge_figures(time, current, header_drop.clock_edges(time, clock))
    assert len(figures) >= 8
    for charge, peak, _ in figures:
        assert charge == pytest.approx(1e-12, rel=0.02)
        assert peak == pytest.approx(2e-4, rel=0.02)


def test_record_without_a_clock_edge_in_reach_fails(tmp_path):
    time = np.linspace(0, 2e-6, 100)
    path = tmp_path / "short.dat"
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time)]))
    read = header_drop.read_current(path)
    with pytest.raises(DropError):
        header_drop.edge_figures(read[0], read[1], header_drop.clock_edges(read[0], read[2]))


def test_missing_record_fails(tmp_path):
    with pytest.raises(DropError):
        header_drop.read_current(tmp_path / "none.dat")
