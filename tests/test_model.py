import json
import math
from pathlib import Path

import numpy
import pytest

from trilevel_tx import model, qam, stream

CASES = Path(__file__).parent / "cases"
FULL = 0.3


def ideal_tree(count=16, psi=None):
    """An ideal chain: psi = a exp(j(phi + theta0)), levels 0, a/2, a, an instant step, no delay, no noise."""
    phi = 2 * numpy.pi * numpy.arange(count) / count
    psi = FULL * numpy.exp(1j * (phi + 0.4)) if psi is None else psi(phi)
    return {"corner": "tt", "sample": 0,
            "phase": {"phi_rad": phi.tolist(), "re": psi.real.tolist(), "im": psi.imag.tolist()},
            "levels": {"zero": [0.0, 0.0], "mid": [FULL / 2, 0.0], "full": [FULL, 0.0]},
            "step": {"time_s": [0.0, 1e-15], "response": [0.0, 1.0]},
            "delays": {"envelope_s": 0.0, "phase_s": 0.0},
            "noise": {"floor_v2_per_hz": 0.0, "note": "none"}}


def parameters(tmp_path, tree):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(tree))
    return model.load(path)


# sideband

def test_ideal_carrier_has_no_sideband(tmp_path):
    dbc, _ = model.sideband(parameters(tmp_path, ideal_tree()))
    assert dbc < -200


def test_quadrature_error_gives_the_textbook_image(tmp_path):
    gain, error = 1.05, math.radians(3)
    tree = ideal_tree(psi=lambda phi: numpy.cos(phi) + 1j * gain * numpy.sin(phi + error))
    dbc, order = model.sideband(parameters(tmp_path, tree))
    image = abs(1 - gain * numpy.exp(1j * error)) / abs(1 + gain * numpy.exp(1j * error))
    assert order == -1
    assert dbc == pytest.approx(20 * math.log10(image), abs=0.1)


def test_gain_error_alone_gives_its_image(tmp_path):
    tree = ideal_tree(psi=lambda phi: numpy.cos(phi) + 1.1j * numpy.sin(phi))
    dbc, order = model.sideband(parameters(tmp_path, tree))
    assert (order, dbc) == (-1, pytest.approx(20 * math.log10(0.1 / 2.1), abs=0.1))


def test_third_harmonic_phase_distortion_gives_orders_minus_two_and_four(tmp_path):
    # exp(j(phi + b sin 3phi)) = sum J_n(b) exp(j(1 + 3n) phi), with J_1/J_0 = b/2 (1 + b^2/8) to third order
    depth = 0.05
    tree = ideal_tree(count=32, psi=lambda phi: numpy.exp(1j * (phi + depth * numpy.sin(3 * phi))))
    found = parameters(tmp_path, tree)
    expected = 20 * math.log10(depth / 2 * (1 + depth ** 2 / 8))
    dbc, order = model.sideband(found)
    assert order in (-2, 4)
    assert dbc == pytest.approx(expected, abs=0.05)
    harmonics = model.harmonics(found.phi, found.psi)
    assert 20 * math.log10(abs(harmonics[-2] / harmonics[1])) == pytest.approx(expected, abs=0.05)
    assert 20 * math.log10(abs(harmonics[4] / harmonics[1])) == pytest.approx(expected, abs=0.05)


def test_lo_feedthrough_is_left_to_its_own_row(tmp_path):
    tree = ideal_tree(psi=lambda phi: 0.1 + numpy.exp(1j * phi) + 0.01 * numpy.exp(-1j * phi))
    assert model.sideband(parameters(tmp_path, tree)) == (pytest.approx(-40, abs=0.01), -1)


def test_carrier_has_unit_wanted_component(tmp_path):
    found = parameters(tmp_path, ideal_tree())
    phi = numpy.array([0.1, 2.0, 5.0])
    assert model.carrier(found, phi) == pytest.approx(numpy.exp(1j * (phi + 0.4)), abs=1e-6)


# EVM

def test_unquantised_envelope_through_ideal_blocks_has_almost_no_error(tmp_path):
    quality = model.evm(parameters(tmp_path, ideal_tree()), symbols=1, quantise=False)
    assert quality.evm_pct < 0.1
    assert "half a sample (hold)" in quality.alignment


def test_quantised_envelope_through_ideal_blocks(tmp_path):
    # 4 symbols give 1.36% aligned and 3.55% unaligned
    quality = model.evm(parameters(tmp_path, ideal_tree()), symbols=1)
    assert 0.5 < quality.evm_pct < 4
    assert quality.evm_unaligned_pct > 2 * quality.evm_pct
    assert -45 < quality.aclr_db < -25
    assert "one stream sample" in quality.alignment


def test_delay_mismatch_raises_the_unaligned_evm_only(tmp_path):
    baseline = model.evm(parameters(tmp_path, ideal_tree()), symbols=1, quantise=False)
    tree = ideal_tree()
    tree["delays"]["envelope_s"] = 1e-9
    late = model.evm(parameters(tmp_path, tree), symbols=1, quantise=False)
    assert late.evm_unaligned_pct > 1.5 * baseline.evm_unaligned_pct
    assert late.evm_pct < 0.1


def test_phase_delay_of_half_a_symbol_cancels_the_hold(tmp_path):
    tree = ideal_tree()
    tree["delays"]["phase_s"] = 0.5 / stream.SYMBOL_RATE
    quality = model.evm(parameters(tmp_path, tree), symbols=1, quantise=False)
    assert quality.evm_unaligned_pct < 0.1


def test_noise_floor_adds_its_expected_error(tmp_path):
    # white noise of one-sided density S gives 2S per hertz of complex envelope over the 18 MHz of used subcarriers
    frame = qam.frame(1, 1)
    spectrum = numpy.fft.fft(frame.samples)
    padded = numpy.concatenate([spectrum[:len(spectrum) // 2], numpy.zeros(15 * len(spectrum)),
                                spectrum[len(spectrum) // 2:]])
    peak = abs(numpy.fft.ifft(padded)).max() * 16
    power = numpy.mean(abs(frame.samples) ** 2) * (FULL / peak) ** 2
    expected = 0.05
    tree = ideal_tree()
    tree["noise"]["floor_v2_per_hz"] = expected ** 2 * power / (2 * 18e6)
    quality = model.evm(parameters(tmp_path, tree), symbols=1, quantise=False)
    assert quality.evm_pct == pytest.approx(100 * expected, rel=0.15)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_aclr_takes_the_worse_adjacent_channel(upper, lower):
    # 13056 points at the model rate give bins of 160 kHz
    time = numpy.arange(13056) / model.MODEL_RATE
    tone = lambda frequency: numpy.exp(2j * numpy.pi * frequency * time)
    samples = tone(0.8e6) + upper * tone(23.2e6) + lower * tone(-20e6)
    assert model.aclr(samples) == pytest.approx(-40, abs=1e-6)


# output

def test_output_follows_a_constant_code_and_phase(tmp_path):
    found = parameters(tmp_path, ideal_tree())
    codes = numpy.ones(20)
    result = model.output(found, codes, numpy.full(80, 1.0), model.MODEL_RATE)
    assert result == pytest.approx(FULL / 2 * numpy.exp(1.4j))


def test_output_rejects_mismatched_lengths(tmp_path):
    found = parameters(tmp_path, ideal_tree())
    with pytest.raises(ValueError):
        model.output(found, numpy.ones(20), numpy.zeros(79), model.MODEL_RATE)


# parameter file

def test_stored_ideal_case_matches_its_generator():
    assert json.loads((CASES / "model_ideal.json").read_text()) == ideal_tree()


def broken(change):
    tree = ideal_tree()
    change(tree)
    return json.dumps(tree)


@pytest.mark.parametrize("text, message", [
    ((CASES / "model_truncated.json").read_text(), "not JSON"),
    (broken(lambda tree: tree.pop("step")), "no step"),
    (broken(lambda tree: tree["phase"].pop("im")), "no phase.im"),
    (broken(lambda tree: tree["phase"]["re"].pop()), "15 numbers, not 16"),
    (broken(lambda tree: tree["phase"]["phi_rad"].reverse()), "must increase"),
    (broken(lambda tree: tree["phase"].update({key: values[:12] for key, values in tree["phase"].items()})),
     "fewer than 16"),
    (broken(lambda tree: tree["phase"].update(phi_rad=[angle / 4 for angle in tree["phase"]["phi_rad"]])),
     "leaves a gap"),
    (broken(lambda tree: tree["levels"].update(mid=[0.1])), "levels.mid"),
    (broken(lambda tree: tree["delays"].update(envelope_s=float("nan"))), "envelope_s must be a finite"),
    (broken(lambda tree: tree["step"].update(response=[0.0, 0.25])), "settle at 1"),
    (broken(lambda tree: tree["noise"].update(floor_v2_per_hz="small")), "floor_v2_per_hz"),
], ids=["truncated", "no step", "no im", "short re", "decreasing phase", "few phases", "one quadrant",
        "short level", "nan delay", "step in volts", "text density"])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        model.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.load(tmp_path / "absent.json")


def test_command_prints_the_figures_and_fails_on_a_bad_file(capsys):
    assert model.main([str(CASES / "model_ideal.json"), "--symbols", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[:3]] == ["model_sideband_dbc", "evm_pct", "aclr_db"]
    assert float(lines[1].split(" = ")[1]) < 4
    assert lines[3].startswith("# phase path delayed")
    assert model.main([str(CASES / "model_truncated.json")]) != 0


if __name__ == "__main__":
    # python3 -m tests.test_model writes tests/cases/model_ideal.json
    (CASES / "model_ideal.json").write_text(json.dumps(ideal_tree(), indent=1) + "\n")
