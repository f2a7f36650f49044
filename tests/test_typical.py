from pathlib import Path

from espgmc import typical

CASES = Path(__file__).parent / "cases" / "typical"


def read(name):
    return (CASES / name).read_text()


def test_met_run_has_figures_and_no_failure():
    outcome = typical.classify(read("met.txt"), 0, ["gm", "startup", "celloffset"])
    assert outcome.failures == []
    assert outcome.missed == {}
    assert sorted(outcome.met) == ["bias_startup", "gm_reference_sigma", "gm_tracking"]
    assert "gm_r=0.61317" in outcome.figures["gm"]
    assert "buffer_gain=0.98133" in outcome.figures["celloffset"]


def test_missed_row_is_named_and_is_no_failure():
    outcome = typical.classify(read("missed.txt"), 1, ["dc"])
    assert outcome.failures == []
    assert outcome.met == ["dc_gain"]
    assert list(outcome.missed) == ["dc_gain_range"]
    assert "temp=0 vdd=1.62" in outcome.missed["dc_gain_range"]
    # every combination's figures are kept
    assert len(outcome.figures["dc"]) == 5
    assert "missed: dc_gain_range" in typical.summary(outcome, ["dc"])


def test_not_measured_rows_and_crashed_benches_fail():
    outcome = typical.classify(read("not_measured.txt"), 1, ["dc", "wake", "startup"])
    assert list(outcome.missed) == ["dc_gain_range"]
    text = "\n".join(outcome.failures)
    assert "bench wake: the command of bench wake exited with 3" in text
    assert "bench startup: ngspice: Error" in text
    for row in ("wake", "power", "powerdown_stretch", "bias_startup"):
        assert f"row {row} not measured" in text
    assert "could not run" in typical.summary(outcome, ["dc", "wake", "startup"])


def test_unknown_bench_message_fails():
    outcome = typical.classify(read("unread.txt"), 1, ["gm"])
    assert any("never read $SIGNOFF_NETLIST" in failure for failure in outcome.failures)
    assert "bench gm printed no figure" in outcome.failures


def test_garbled_output_fails():
    outcome = typical.classify(read("garbled.txt"), 1, ["dc", "wake"])
    text = "\n".join(outcome.failures)
    assert "unread line" in text
    assert "bench dc: gain_db=nan" in text
    assert "bench wake: supply_on=-0.0044, power_mw=" in text
    assert "bench wake printed no figure" in text


def test_missing_bench_fails():
    outcome = typical.classify(read("missed.txt"), 1, ["dc", "noise"])
    assert outcome.failures == ["bench noise printed no figure"]


def test_exit_status_must_agree_with_the_rows():
    met = read("met.txt")
    benches = ["gm", "startup", "celloffset"]
    assert typical.classify(met, 1, benches).failures == ["signoff sim exited with 1 but no row missed"]
    assert typical.classify(met, 2, benches).failures == ["signoff sim exited with 2"]


def test_empty_output_fails():
    outcome = typical.classify("", 0, ["dc"])
    assert outcome.failures == ["bench dc printed no figure"]


def test_whole_typical_run_names_its_missed_rows():
    benches = ["response", "trim", "noise", "distortion", "model", "range", "dc", "wake", "cmfb", "gm", "startup",
               "celloffset"]
    outcome = typical.classify(read("whole.txt"), 1, benches)
    assert outcome.failures == []
    assert sorted(outcome.missed) == ["corner_frequency_range", "dc_gain_range", "hd3_stretch", "supply_sensitivity"]
    assert len(outcome.met) == 23
    # a long line keeps the figures it prints
    assert "gq1_delay_ps=119.68" in outcome.figures["model"]


def test_count_of_left_out_figures_is_only_read_at_the_end():
    assert typical.classify("dc tt: gain_db=0.1 and 3 more\n", 0, ["dc"]).failures == []
    outcome = typical.classify("dc tt: gain_db=0.1 and 3 more, out_high=0.04\n", 0, ["dc"])
    assert outcome.failures == ["bench dc: gain_db=0.1 and 3 more, out_high=0.04", "bench dc printed no figure"]
