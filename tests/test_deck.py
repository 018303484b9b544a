from pathlib import Path

import pytest

from trilevel_tx import deck, post

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_held_sequencer_has_no_logic(run_folder):
    text = "\n".join(deck.preamble("title", "held"))
    assert "cells/sequencer_held.spice" in text and "cells/sequencer_pins.spice" in text
    assert "d_cosim" not in text
    assert not (run_folder / "sequencer.vvp").exists()


def test_cosim_sequencer_links_the_logic_beside_the_deck(run_folder):
    text = "\n".join(deck.preamble("title", "cosim"))
    assert 'sim_args=["./sequencer.vvp"]' in text and "$ROOT" not in text
    assert "cells/sequencer_held.spice" not in text
    assert (run_folder / "sequencer.vvp").is_symlink()


def test_unknown_sequencer_view_fails(run_folder):
    with pytest.raises(ValueError):
        deck.preamble("title", "behavioural")


@pytest.mark.parametrize("stop", [22e-9, 54e-9, 21.999e-9, 120.2e-9])
def test_carrier_run_ends_half_a_step_past_the_grid(stop):
    words = deck.carrier_run(stop).split()
    end, cap = float(words[2]), float(words[4])
    assert cap == pytest.approx(deck.RF_STEP)
    assert stop < end <= stop + 1.5 * cap
    assert end / cap % 1 == pytest.approx(0.5, abs=1e-6)


def test_held_sequencer_ties_its_outputs_where_the_chain_row_expects_them():
    # the pins subcircuit takes the six core outputs in the order run, force_n, sel_ip, sel_in, sel_qp, sel_qn
    line = next(line for line in (ROOT / "cells/sequencer_held.spice").read_text().split("\n") if line.startswith("xpins"))
    ties = line.split()[3:9]
    expected = ["vdd" if level else "vss" for level in post.SEQUENCER_RESET.values()]
    assert list(post.SEQUENCER_RESET) == ["v(xdut.run)", "v(xdut.force_n)", "v(xdut.sel_ip)", "v(xdut.sel_in)",
                                          "v(xdut.sel_qp)", "v(xdut.sel_qn)"]
    assert ties == expected
