import json
import math

import numpy as np
import pytest

from espgmc import model, modelruns, sweep, yieldmc

GM = 400e-6
FC = 50e6
Q1 = 1.3066
Q2 = 0.5412
# node capacitance per bit, a binary bank of 1.5% units
UNIT = 0.015 * GM / (2 * math.pi * FC)
BITS = tuple(UNIT * (1 << bit) for bit in range(5))


def ideal_filter(gm=GM, c_scale=1.0):
    c = GM / (2 * math.pi * FC) * c_scale
    sections = []
    for q in (Q1, Q2):
        unit = model.Transconductance(gm)
        sections.append(model.Section(unit, unit, unit, model.Node(c, gm / q, BITS), model.Node(c, 0.0, BITS),
                                      gm_damping=model.Transconductance(gm / q)))
    return model.Filter(tuple(sections), model.Buffer(1.0))


def write_run(folder, corner, models):
    path = folder / "spec" / "model" / corner / "model.json"
    path.parent.mkdir(parents=True)
    data = {"vdd": 1.8, "temperatures": {f"{temp:g}": model.to_dict(filt) for temp, filt in models.items()}}
    path.write_text(json.dumps(data))


def test_sweep_falls_with_code_at_every_temperature(tmp_path):
    # a faster filter at 0 C, a slower one at 85 C
    write_run(tmp_path, "tt", {0.0: ideal_filter(c_scale=0.9), 27.0: ideal_filter(), 85.0: ideal_filter(c_scale=1.1)})
    rows = sweep.table(modelruns.find([tmp_path]))
    assert len(rows) == 3 * 32
    first = {row["temp_c"]: row["fc_mhz"] for row in rows if row["code"] == 0}
    assert first[0.0] > first[27.0] > first[85.0]
    assert first[27.0] == pytest.approx(50.0, rel=0.005)
    summary = sweep.summary(rows)[("tt", 27.0)]
    assert 1.0 < summary["step_max_pct"] < 2.0
    assert summary["code31_mhz"] < 50 * (1 - 0.3)


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path, "tt", {27.0: ideal_filter()})
    with pytest.raises(ValueError, match="no model of tt at 0"):
        sweep.table(modelruns.find([tmp_path]))


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no model.json"):
        modelruns.find([tmp_path])


def test_trim_code_is_nearest_to_target():
    # the bank spans 50 MHz at code 0 down to about 32 MHz, so a filter 20% fast trims near code 13
    fast = ideal_filter(gm=1.2 * GM)
    fc = model.fc_by_code(fast)
    expected = int(np.argmin(np.abs(np.array(fc) - 50e6)))
    assert yieldmc.trim_code(fast) == expected
    assert 8 < expected < 20
    # nothing to trim: the slowest filter stays at code 0, the fastest at code 31
    assert yieldmc.trim_code(ideal_filter(gm=0.8 * GM)) == 0
    assert yieldmc.trim_code(ideal_filter(gm=3.0 * GM)) == 31


def test_die_moves_every_cell_by_its_factors():
    base = ideal_filter()
    moved = yieldmc.die(base, 1.02, [np.array([1.0, 1.1, 0.9, 1.05]), np.array([1.0, 1.0, 1.0, 1.0])])
    first, second = moved.sections
    assert first.gm_in.gm == pytest.approx(1.02 * GM)
    assert first.gm_forward.gm == pytest.approx(1.02 * 1.1 * GM)
    assert first.gm_feedback.gm == pytest.approx(1.02 * 0.9 * GM)
    assert first.x.g_fixed == pytest.approx(1.02 * 1.05 * GM / Q1)
    assert second.gm_in.gm == pytest.approx(1.02 * GM)
    # capacitance does not follow the reference
    assert first.x.c_fixed == base.sections[0].x.c_fixed


def sample_run(folder, logs):
    """A gm run folder with one log a mismatch sample, as sign-off leaves it."""
    for index, text in enumerate(logs, start=1):
        sample = folder / "spec" / "gm" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text)
    return folder


def test_sample_figures_and_sigma(tmp_path):
    run = sample_run(tmp_path, ["gm tt sample\ngm_us = 398.0\ngm_r = 0.612\n",
                                "gm_us = 400.0\ngm_r = 0.614\n",
                                "gm_us = 402.0\ngm_r = 0.616\n"])
    figures = yieldmc.sample_figures(run, "gm", ["gm_us", "gm_r"])
    assert list(figures["gm_us"]) == [398.0, 400.0, 402.0]
    assert yieldmc.relative_sigma(figures["gm_us"]) == pytest.approx(2.0 / 400.0)


def test_sample_figures_garbled_or_missing_fail(tmp_path):
    run = sample_run(tmp_path / "garbled", ["gm_us = 398.0\ngm_r = 0.612\n", "gm_us = 400.0\ngm_r = nan?\n"])
    with pytest.raises(ValueError, match="prints no gm_r"):
        yieldmc.sample_figures(run, "gm", ["gm_us", "gm_r"])
    with pytest.raises(ValueError, match="fewer than two"):
        yieldmc.sample_figures(tmp_path / "nothing_here", "gm", ["gm_us"])


def test_interpolation_returns_each_corner_at_its_point():
    corners = {name: ideal_filter(gm=GM * (1 + 0.1 * t) * (1 - 0.05 * r))
               for name, (t, r) in yieldmc.PROCESS_POINTS.items()}
    centre = ideal_filter()
    for name, point in yieldmc.PROCESS_POINTS.items():
        blended = yieldmc.interpolate(corners, centre, point)
        assert blended.sections[0].gm_in.gm == pytest.approx(corners[name].sections[0].gm_in.gm, rel=1e-9)
    middle = yieldmc.interpolate(corners, centre, (0.0, 0.0))
    assert middle.sections[1].gm_forward.gm == pytest.approx(GM)


def test_offset_of_a_die_follows_each_cells_sigma():
    base = ideal_filter()
    gains = model.offset_gains(base)
    quiet = {"gm": 0.0, "gmq1": 0.0, "gmq2": 0.0, "buffer": 0.0}
    assert yieldmc.offset_mv(base, quiet, np.random.default_rng(3)) == 0.0
    # the buffer alone: its gain times its own draw
    draw = np.random.default_rng(3).normal(0.0, 2.0)
    only_buffer = yieldmc.offset_mv(base, {**quiet, "buffer": 2.0}, np.random.default_rng(3))
    assert only_buffer == pytest.approx(gains["buffer"] * draw)
    # a population of dies scatters by the model's own output sigma
    sigmas = {"gm": 1.0, "gmq1": 1.0, "gmq2": 0.5, "buffer": 1.5}
    generator = np.random.default_rng(5)
    dies = [yieldmc.offset_mv(base, sigmas, generator) for _ in range(4000)]
    assert np.std(dies) == pytest.approx(model.output_offset_sigma(base, sigmas), rel=0.05)


def test_sample_figures_pick_one_case(tmp_path):
    for case, value in (("input_cell_0", 0.613), ("input_cell_1", 0.611)):
        for index in (1, 2):
            sample = tmp_path / "spec" / "gm" / f"tt_{case}_sample_{index}"
            sample.mkdir(parents=True)
            (sample / "run.log").write_text(f"gm_us = 398.0\ngm_r = {value + 0.001 * index}\n")
    figures = yieldmc.sample_figures(tmp_path, "gm", ["gm_r"], case="input_cell_1")
    assert figures["gm_r"] == pytest.approx([0.612, 0.613])
    assert len(yieldmc.sample_figures(tmp_path, "gm", ["gm_r"])["gm_r"]) == 4
