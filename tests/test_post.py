import numpy as np
import pytest

from espgmc import post


def write(path, time, values, enable):
    np.savetxt(path, np.column_stack([time, values, time, enable]))


def write_startup(path, time, reference, enable, lines=None, supply=None):
    lines = lines if lines is not None else [np.full_like(time, 0.75)] * len(post.LINES)
    supply = supply if supply is not None else np.full_like(time, 1.8)
    columns = [time, reference, time, enable]
    for line in lines:
        columns += [time, line]
    columns += [time, supply]
    np.savetxt(path, np.column_stack(columns))


def startup_record(ramp_tau=5e-9, edge_tau=10e-9, final=0.0955, step=0.5e-9):
    """Supply ramp to 1.8 V over 10 us with enable following, off at 11 us, on again at 12 us."""
    time = np.arange(0, 13e-6, step)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    enable = np.where((time > 11e-6) & (time < 12e-6), 0.0, supply)
    # the ramp reference starts at 8 us, the enable reference at the edge
    reference = np.where(time > 8e-6, final * (1 - np.exp(-np.clip(time - 8e-6, 0, None) / ramp_tau)), 0.0)
    reference[time > 11e-6] = 0.0
    late = time >= 12e-6
    reference[late] = final * (1 - np.exp(-(time[late] - 12e-6) / edge_tau))
    return time, reference, enable, supply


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


def startup_values(tmp_path, *record, lines=None):
    time, reference, enable, supply = record
    write_startup(tmp_path / "startup.txt", time, reference, enable, lines, supply)
    figures = post.startup(tmp_path)
    return [value for name, value in figures if name == "startup_ns"], dict(figures)


def test_startup_from_the_enable_edge(tmp_path):
    values, _ = startup_values(tmp_path, *startup_record(edge_tau=10e-9))
    # the last entry into 1% of final is ln(100) time constants after the edge
    assert values[1] == pytest.approx(10 * np.log(100), rel=0.01)


def test_startup_from_the_ramp_counts_from_90_percent(tmp_path):
    time, reference, enable, supply = startup_record()
    # the reference follows the supply from 8 us, 2% low at 90% and exact at the end of the ramp
    ramp = (time > 8e-6) & (time <= 11e-6)
    reference[ramp] = 0.0955 * (1 - 0.2 * np.clip(1 - supply[ramp] / 1.8, 0, None))
    values, _ = startup_values(tmp_path, time, reference, enable, supply)
    # 1% low at 95% of the supply, which is 500 ns after the 90% point
    assert values[0] == pytest.approx(500, rel=0.01)


def test_startup_reads_each_case_in_order(tmp_path):
    time, reference, enable, supply = startup_record(edge_tau=30e-9)
    late = time > 9e-6
    # the ramp case settles 200 ns after the 90% point with a 1% step
    reference[late & (time < 11e-6)] = np.where(time[late & (time < 11e-6)] < 9.2e-6, 0.0955 * 1.05, 0.0955)
    values, _ = startup_values(tmp_path, time, reference, enable, supply)
    assert values[0] == pytest.approx(200, abs=1)
    assert values[1] == pytest.approx(30 * np.log(100), rel=0.01)


def test_startup_of_a_dead_reference_reads_10000_in_both_cases(tmp_path):
    time, _, enable, supply = startup_record()
    values, _ = startup_values(tmp_path, time, np.full_like(time, 2e-7), enable, supply)
    assert values == [10000, 10000]


def test_startup_dead_after_power_down_only(tmp_path):
    time, reference, enable, supply = startup_record()
    reference[time > 11e-6] = 1e-4
    values, _ = startup_values(tmp_path, time, reference, enable, supply)
    assert values[0] < 100
    assert values[1] == 10000


def test_line_settling_in_both_directions(tmp_path):
    time, reference, enable, supply = startup_record()
    after = np.clip(time - 12e-6, 0, None)
    # vbn rises from VSS with 10 ns, vbp falls from VDD with 30 ns
    rising = 0.75 * (1 - np.exp(-after / 10e-9))
    falling = 0.7 + 1.1 * np.exp(-after / 30e-9)
    _, figures = startup_values(tmp_path, time, reference, enable, supply,
                                lines=[rising, rising, falling, rising, rising])
    assert figures["vbn_settle_ns"] == pytest.approx(10 * np.log(100), rel=0.01)
    assert figures["vbp_settle_ns"] == pytest.approx(30 * np.log(1.1 / 0.007), rel=0.01)


def test_startup_with_two_power_downs_fails(tmp_path):
    time, reference, enable, supply = startup_record()
    enable[(time > 11.5e-6) & (time < 11.6e-6)] = 1.8
    enable[(time > 12.5e-6) & (time < 12.6e-6)] = 0.0
    write_startup(tmp_path / "startup.txt", time, reference, enable, None, supply)
    with pytest.raises(ValueError, match="3 falling enables"):
        post.startup(tmp_path)


def test_startup_without_power_down_fails(tmp_path):
    time, reference, _, supply = startup_record()
    write_startup(tmp_path / "startup.txt", time, reference, supply, None, supply)
    with pytest.raises(ValueError, match="0 falling enables"):
        post.startup(tmp_path)


def test_startup_with_short_table_fails(tmp_path):
    time, reference, enable, _ = startup_record()
    columns = [time, reference, time, enable] + [time, np.full_like(time, 0.75)] * len(post.LINES)
    np.savetxt(tmp_path / "startup.txt", np.column_stack(columns))
    with pytest.raises(ValueError, match="columns"):
        post.startup(tmp_path)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        post.wake(tmp_path)
