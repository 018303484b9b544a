import pytest

from trilevel_tx import sequencer_bench, sequencer_flow


def test_corner_figures_read():
    text = "noise\nsetup_slack_ns = 0.8779\nhold_slack_ns = 1.2000\nantenna_nets = 0\n"
    assert sequencer_flow.parse_corner(text) == {"setup_slack_ns": 0.8779, "hold_slack_ns": 1.2, "antenna_nets": 0}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 0.5\nantenna_nets = 0\n",
    "setup_slack_ns = 0.5\nsetup_slack_ns = 0.4\nhold_slack_ns = 1\nantenna_nets = 0\n",
    "setup_slack_ns = fast\nhold_slack_ns = 1\nantenna_nets = 0\n",
    "setup_slack_ns = inf\nhold_slack_ns = 1\nantenna_nets = 0\n",
    "setup_slack_ns = 1e30\nhold_slack_ns = 1\nantenna_nets = 0\n",
    "",
])
def test_corner_figures_refuse_missing_twice_garbled_or_untimed(text):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.parse_corner(text)


def test_last_count_takes_the_last_line(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("Number of violations = 12.\nNumber of violations = 3.\n")
    assert sequencer_flow.last_count(log, r"Number of violations = (\d+)\.") == 3


def test_last_count_fails_on_a_missing_file_or_line(tmp_path):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.last_count(tmp_path / "absent.log", r"(\d+)")
    log = tmp_path / "route.log"
    log.write_text("routing done\n")
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.last_count(log, r"Number of violations = (\d+)\.")


def test_bench_figures_in_order():
    assert sequencer_bench.figures("step 3 ok\nreset_unknowns = 2\nfailures = 7\n") == [
        ("reset_unknowns", 2), ("failures", 7)]


@pytest.mark.parametrize("text", ["failures = many\n", "passes = 3\n", "failures = -1\n"])
def test_bench_figures_refuse_garbled_or_unknown(text):
    with pytest.raises(SystemExit):
        sequencer_bench.figures(text)
