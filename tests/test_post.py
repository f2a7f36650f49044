import numpy as np
import pytest

from espgmc import post


def write(path, time, values, enable):
    np.savetxt(path, np.column_stack([time, values, time, enable]))


def write_startup(path, time, reference, enable, lines=None):
    lines = lines if lines is not None else [np.full_like(time, 0.75)] * len(post.LINES)
    columns = [time, reference, time, enable]
    for line in lines:
        columns += [time, line]
    np.savetxt(path, np.column_stack(columns))


def settled_step(time, edges, final=0.2, tau=20e-9):
    out = np.zeros_like(time)
    for edge in edges:
        after = time >= edge
        out[after] = final * (1 - np.exp(-(time[after] - edge) / tau))
    return out


def test_rising_edges_finds_each_enable_once():
    time = np.arange(0, 10e-6, 1e-9)
    enable = np.where(((time > 1e-6) & (time < 3e-6)) | (time > 5e-6), 1.8, 0.0)
    edges = post.rising_edges(time, enable, 0.9)
    assert np.allclose(edges, [1.001e-6, 5.001e-6], atol=2e-9)


def test_wake_reads_the_worse_enable(tmp_path):
    time = np.arange(0, 6e-6, 0.5e-9)
    edges = [0.5e-6, 3.5e-6]
    enable = np.where(((time > edges[0]) & (time < 2.5e-6)) | (time > edges[1]), 1.8, 0.0)
    slow = settled_step(time, edges)
    # second enable settles slower, so it must set the figure
    late = time >= edges[1]
    slow[late] = 0.2 * (1 - np.exp(-(time[late] - edges[1]) / 60e-9))
    write(tmp_path / "wake.txt", time, slow, enable)
    figures = post.wake(tmp_path)
    expected = 100 * np.exp(-200e-9 / 60e-9)
    assert figures["enables"] == 2
    assert figures["settle_error_pct"] == pytest.approx(expected, rel=0.02)


def test_wake_without_enable_fails(tmp_path):
    time = np.arange(0, 3e-6, 1e-9)
    write(tmp_path / "wake.txt", time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(ValueError, match="no rising enable"):
        post.wake(tmp_path)


def test_startup_from_the_enable_edge(tmp_path):
    time = np.arange(0, 2e-6, 0.1e-9)
    edge = 0.4e-6
    enable = np.where(time > edge, 1.8, 0.0)
    reference = np.where(time > edge, 0.178 * (1 - np.exp(-(time - edge) / 10e-9)), 0.0)
    write_startup(tmp_path / "startup.txt", time, reference, enable)
    # the last entry into 1% of final is ln(100) time constants after the edge
    assert post.startup(tmp_path)["startup_ns"] == pytest.approx(10 * np.log(100), rel=0.01)


def test_startup_of_a_dead_reference_reads_10000(tmp_path):
    time = np.arange(0, 2e-6, 0.1e-9)
    enable = np.where(time > 0.4e-6, 1.8, 0.0)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 2e-7), enable)
    assert post.startup(tmp_path)["startup_ns"] == 10000


def test_line_settling_in_both_directions(tmp_path):
    time = np.arange(0, 2e-6, 0.1e-9)
    edge = 0.4e-6
    enable = np.where(time > edge, 1.8, 0.0)
    after = np.clip(time - edge, 0, None)
    # vbn rises from VSS with 10 ns, vbp falls from VDD with 30 ns
    rising = 0.75 * (1 - np.exp(-after / 10e-9))
    falling = 0.7 + 1.1 * np.exp(-after / 30e-9)
    lines = [rising, rising, falling, rising, rising]
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.178), enable, lines)
    figures = post.startup(tmp_path)
    assert figures["vbn_settle_ns"] == pytest.approx(10 * np.log(100), rel=0.01)
    assert figures["vbp_settle_ns"] == pytest.approx(30 * np.log(1.1 / 0.007), rel=0.01)


def test_startup_with_two_edges_fails(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    enable = np.where((time > 0.4e-6) & (time < 0.8e-6) | (time > 1.2e-6), 1.8, 0.0)
    write_startup(tmp_path / "startup.txt", time, np.full_like(time, 0.178), enable)
    with pytest.raises(ValueError, match="2 rising enables"):
        post.startup(tmp_path)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        post.wake(tmp_path)
