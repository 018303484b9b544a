import numpy
import pytest

from trilevel_tx import compression, dctest, phasor, post, power, settling, spectrum, stress, timing, waveform

CARRIER = 2.6e9
PERIOD = 1 / CARRIER


def carrier(amplitude, angle, stop=20e-9, step=1e-12):
    time = numpy.arange(0, stop, step)
    return time, amplitude * numpy.cos(2 * numpy.pi * CARRIER * time + angle)


# phasor demodulation

def test_demodulate_gives_peak_amplitude_and_phase():
    time, value = carrier(0.3, 0.7)
    found = phasor.demodulate(time, value, CARRIER, [5e-9, 10e-9])
    assert numpy.allclose(abs(found), 0.3, rtol=1e-3)
    assert numpy.allclose(numpy.angle(found), 0.7, atol=1e-3)


def test_demodulate_follows_a_modulated_reference():
    time = numpy.arange(0, 20e-9, 1e-12)
    phase = lambda t: 2 * numpy.pi * 10e6 * t
    value = 0.2 * numpy.cos(2 * numpy.pi * CARRIER * time + phase(time) - 0.4)
    found = phasor.demodulate(time, value, CARRIER, [3e-9, 17e-9], phase)
    # the carrier sits 10 MHz off the window's frequency, so the 2f term leaves about 0.4% of ripple
    assert numpy.allclose(found, 0.2 * numpy.exp(-0.4j), atol=1e-3)


def test_level_needs_a_whole_period():
    time, value = carrier(0.3, 0)
    with pytest.raises(ValueError):
        phasor.level(time, value, CARRIER, 1e-9, 1e-9 + PERIOD / 2)


def test_window_outside_the_record_fails():
    time, value = carrier(0.3, 0, stop=2e-9)
    with pytest.raises(ValueError):
        phasor.demodulate(time, value, CARRIER, [5e-9])


def test_ab_ratio_and_leakage_cancels():
    leak = 0.05 - 0.02j
    assert phasor.ab_ratio(leak, leak + 0.1, leak + 0.22) == pytest.approx(1.2)
    assert phasor.ab_ratio(leak, leak + 0.1, leak + 0.18) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        phasor.ab_ratio(0.1, 0.1, 0.2)


def test_dbm_of_known_levels():
    assert phasor.dbm(0.22387) == pytest.approx(-3.0, abs=0.01)
    assert phasor.dbm(0.44668) == pytest.approx(3.0, abs=0.01)
    with pytest.raises(ValueError):
        phasor.dbm(0)


# DC test

def test_ab_dc_of_known_steps():
    assert dctest.ab_dc(0.0, 0.10, 0.21) == pytest.approx(1.1)
    assert dctest.ab_dc(0.02, 0.12, 0.20) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        dctest.ab_dc(0.1, 0.1, 0.3)


def test_difference_takes_quadrant_2_from_quadrant_0():
    found = dctest.difference({0: 0.9, 0.25: 1.0}, {0: 0.8, 0.25: 0.7})
    assert found == pytest.approx({0: 0.1, 0.25: 0.3})
    with pytest.raises(ValueError):
        dctest.difference({0: 0.9}, {0.25: 0.7})


@pytest.mark.parametrize("ratios", [{5: 1.08, 6: 0.97, 7: 0.9}, {7: 0.9, 6: 0.97, 5: 1.08}])
def test_nearest_code_in_both_orders(ratios):
    assert dctest.nearest_code(ratios) == (6, 0.97)


def test_nearest_code_needs_codes():
    with pytest.raises(ValueError):
        dctest.nearest_code({})


# spectrum

def test_sideband_picks_the_largest_unwanted_tone():
    time = numpy.arange(0, 100.01e-9, 2e-12)
    wanted, image, third = 0.3, 0.3 * 10 ** (-30 / 20), 0.3 * 10 ** (-24 / 20)
    value = sum(amplitude * numpy.cos(2 * numpy.pi * (CARRIER + order * 10e6) * time)
                for amplitude, order in ((wanted, 1), (image, -1), (third, -3)))
    tones = spectrum.tones(time, value, CARRIER, 10e6, 0, 100e-9, range(-5, 6))
    found, order = spectrum.sideband_dbc(tones)
    assert found == pytest.approx(-24, abs=0.1) and order == -3


@pytest.mark.parametrize("first, second", [(-30, -26), (-26, -30)])
def test_sideband_worst_in_both_orders(first, second):
    tones = {1: 1.0, -1: 10 ** (first / 20), 3: 10 ** (second / 20), 0: 0.5}
    found, _ = spectrum.sideband_dbc(tones)
    assert found == pytest.approx(-26)


def test_tones_need_whole_periods():
    time, value = carrier(0.3, 0, stop=100e-9, step=2e-12)
    with pytest.raises(ValueError):
        spectrum.tones(time, value, CARRIER, 10e6, 0, 95e-9, range(-2, 3))


# settling

def test_centred_detector_settles_in_four_tenths_of_a_period():
    time = numpy.arange(0, 10e-9, 0.5e-12)
    edge = 4e-9
    value = numpy.where(time < edge, 0.1, 0.3) * numpy.cos(2 * numpy.pi * CARRIER * time)
    centres = numpy.arange(1e-9, 9e-9, 1e-12)
    found = phasor.demodulate(time, value, CARRIER, centres, points=256)
    delay = settling.settling_time(centres, found, edge, 0.1, 0.3)
    # 0.4 of a period for a centred window, less the 2f ripple of a part-filled one; a causal window gives 0.9
    assert 0.38 * PERIOD < delay < 0.45 * PERIOD


def test_settling_of_an_exponential_step_down():
    time = numpy.arange(0, 5e-9, 1e-12)
    edge, tau = 1e-9, 0.2e-9
    trace = numpy.where(time < edge, 0.3, 0.1 + 0.2 * numpy.exp(-(time - edge) / tau))
    assert settling.settling_time(time, trace, edge, 0.3, 0.1) == pytest.approx(tau * numpy.log(10), abs=2e-12)


def test_unsettled_step_fails():
    time = numpy.arange(0, 2e-9, 1e-12)
    with pytest.raises(settling.Unsettled):
        settling.settling_time(time, numpy.full(len(time), 0.2), 0.5e-9, 0.0, 0.3)


# compression

def test_op1db_of_a_known_compressor():
    gain, limit = 2.0, 0.5
    inputs = numpy.geomspace(0.01, 1.0, 60)
    outputs = limit * numpy.tanh(gain * inputs / limit)
    drop = 20 * numpy.log10(gain * inputs / outputs)
    at = numpy.interp(1.0, drop, 20 * numpy.log10(outputs))
    expected = 10 * numpy.log10((10 ** (at / 20)) ** 2 / 100 / 1e-3)
    assert compression.op1db(inputs, outputs) == pytest.approx(expected, abs=0.05)


def test_op1db_needs_enough_compression():
    inputs = numpy.linspace(0.01, 0.1, 10)
    with pytest.raises(ValueError):
        compression.op1db(inputs, 2 * inputs)


def test_op1db_refuses_a_falling_sweep():
    inputs = numpy.linspace(0.1, 0.01, 10)
    with pytest.raises(ValueError):
        compression.op1db(inputs, numpy.tanh(inputs))


# supply power

def test_power_of_two_supplies():
    time = numpy.linspace(0, 1e-9, 11)
    ones = numpy.ones(11)
    found = power.average_power(time, [(1.8 * ones, -10e-3 * ones), (1.8 * ones, -20e-3 * ones)])
    assert found == pytest.approx(0.054)


def test_power_counts_a_delivered_current_as_drawn():
    time = numpy.linspace(0, 1e-9, 11)
    assert power.average_power(time, [(numpy.full(11, 1.8), numpy.full(11, -1e-3))]) > 0


def test_power_needs_matching_arrays():
    with pytest.raises(ValueError):
        power.average_power(numpy.linspace(0, 1, 5), [(numpy.ones(4), numpy.ones(5))])


# ngspice data files

def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-9 3 4\n")
    found = waveform.read(path, ["v(a)", "i(vdd)"])
    assert list(found["i(vdd)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 x\n 1 2\n", " time v(a)\n 0 1\n", " time v(b)\n 0 1\n 1 2\n",
                                  " time v(a)\n 0 1 5\n 1 2 6\n"])
def test_read_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waveform.read(path, ["v(a)"])


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform.read(tmp_path / "absent.txt", ["v(a)"])


# non-overlap gap

def pair(gap, period=384.6e-12, edge=40e-12, stop=5e-9, step=1e-12):
    time = numpy.arange(0, stop, step)
    high = period / 2 - gap

    def trapezoid(offset):
        since = (time - offset) % period
        return numpy.clip(numpy.minimum(since, high - since) / edge + 0.5, 0, 1)

    return time, trapezoid(0), trapezoid(period / 2)


@pytest.mark.parametrize("gap", [20e-12, -10e-12])
def test_gap_of_a_known_pair(gap):
    time, first, second = pair(gap)
    found = timing.gaps(time, first, second, 0.5, start=1e-9)
    assert numpy.allclose(found, gap, atol=1.5e-12)


def test_gap_worst_in_both_orders():
    time, first, second = pair(15e-12)
    second = numpy.roll(second, -5)
    one = timing.gaps(time, first, second, 0.5, start=1e-9).min()
    other = timing.gaps(time, second, first, 0.5, start=1e-9).min()
    assert one == pytest.approx(other) and one == pytest.approx(10e-12, abs=1.5e-12)


def test_gap_needs_edges():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        timing.gaps(time, numpy.zeros_like(time), numpy.ones_like(time), 0.5)


def test_gap_of_slow_static_steps():
    time = numpy.linspace(0, 60e-9, 6001)
    first = numpy.interp(time, [0, 10e-9, 10.05e-9, 60e-9], [1, 1, 0, 0])
    second = numpy.interp(time, [0, 30e-9, 30.05e-9, 60e-9], [0, 0, 1, 1])
    assert timing.gaps(time, first, second, 0.5).min() == pytest.approx(20e-9, abs=0.1e-9)
    early = numpy.interp(time, [0, 5e-9, 5.05e-9, 60e-9], [0, 0, 1, 1])
    assert timing.gaps(time, first, early, 0.5).min() == pytest.approx(-5e-9, abs=0.1e-9)


# phase level and duty

def test_phase_level_and_duty_of_a_known_pulse_train():
    time, first, _ = pair(40e-12)
    peak = 1.5 + 0.1 * numpy.floor(time / 384.6e-12)
    supply = numpy.full_like(time, 2.0)
    # the first whole pulse after 1 ns is the fourth, peaking at 1.8 V
    assert post.phase_high_fraction(time, peak * first, supply, 1e-9, level=0.75) == pytest.approx(1.8 / 2.0, abs=0.01)
    # the trapezoid is above half its peak for period / 2 - gap, less a little where the peak steps up
    assert post.phase_duty(time, first, 1e-9, level=0.5, period=384.6e-12) == pytest.approx(0.5 - 40 / 384.6, abs=0.005)


def test_phase_duty_takes_the_shortest_pulse_in_both_orders():
    time = numpy.arange(0, 2e-9, 1e-12)
    short = ((time > 0.5e-9) & (time < 0.6e-9)).astype(float)
    long = ((time > 1.0e-9) & (time < 1.3e-9)).astype(float)
    assert post.phase_duty(time, short + long, 0.1e-9, level=0.5, period=1e-9) == pytest.approx(0.1, abs=0.003)
    late = ((time > 1.5e-9) & (time < 1.6e-9)).astype(float)
    early = ((time > 0.3e-9) & (time < 0.6e-9)).astype(float)
    assert post.phase_duty(time, early + late, 0.1e-9, level=0.5, period=1e-9) == pytest.approx(0.1, abs=0.003)


def test_phase_duty_needs_a_whole_pulse():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        post.phase_duty(time, (time > 0.5e-9).astype(float), 0.1e-9)
    with pytest.raises(ValueError):
        post.phase_high_fraction(time, numpy.zeros_like(time), numpy.ones_like(time), 0.1e-9)
    with pytest.raises(ValueError):
        post.phase_duty(time, numpy.ones(10), 0.1e-9)


# sequencer outputs

def test_outputs_at_reset_count_nothing_and_each_leaving_output_counts_once():
    time = numpy.arange(0, 4e-9, 1e-12)
    supply = numpy.full_like(time, 1.8)
    levels = {"run": 1, "sel": 0}
    held = {"time": time, "run": supply * 0.98, "sel": 0.02 + 0 * time}
    assert post.outputs_off_reset(held, supply, levels, 1e-9) == 0
    glitch = dict(held, sel=numpy.where((time > 2e-9) & (time < 2.05e-9), 1.2, 0.02))
    assert post.outputs_off_reset(glitch, supply, levels, 1e-9) == 1
    swapped = dict(held, run=held["sel"], sel=held["run"])
    assert post.outputs_off_reset(swapped, supply, levels, 1e-9) == 2
    # judged against the local supply, which sags at ss
    sagging = dict(held, run=numpy.full_like(time, 0.85))
    assert post.outputs_off_reset(sagging, numpy.full_like(time, 1.62), levels, 1e-9) == 0
    assert post.outputs_off_reset(sagging, supply, levels, 1e-9) == 1


def test_outputs_before_the_start_are_not_judged():
    time = numpy.arange(0, 4e-9, 1e-12)
    supply = numpy.full_like(time, 1.8)
    rising = {"time": time, "run": numpy.where(time < 0.4e-9, 0.0, 1.8)}
    assert post.outputs_off_reset(rising, supply, {"run": 1}, 1e-9) == 0
    assert post.outputs_off_reset(rising, supply, {"run": 1}, 0.0) == 1


def test_outputs_off_reset_needs_every_output_and_a_sample_after_the_start():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(KeyError):
        post.outputs_off_reset({"time": time, "run": time}, numpy.ones_like(time), {"run": 1, "sel": 0}, 0.0)
    with pytest.raises(ValueError):
        post.outputs_off_reset({"time": time, "run": time}, numpy.ones_like(time), {"run": 1}, 2e-9)


# device voltage

def test_device_voltage_takes_the_larger_of_vds_and_vgd():
    time = numpy.linspace(0, PERIOD, 200)
    drain = 1.8 + 0.6 * numpy.sin(2 * numpy.pi * CARRIER * time)
    source = numpy.full_like(time, 0.5)
    gate = numpy.full_like(time, 1.8)
    assert stress.largest_device_voltage([(drain, gate, source)]) == pytest.approx(1.9, abs=1e-3)
    # a gate far below a swinging drain: |Vgd| wins
    low_gate = numpy.full_like(time, -0.6)
    assert stress.largest_device_voltage([(drain, low_gate, source)]) == pytest.approx(3.0, abs=1e-3)


def test_device_voltage_picks_the_worst_device_in_either_order():
    quiet = (numpy.full(5, 1.0), numpy.full(5, 1.0), numpy.zeros(5))
    loud = (numpy.full(5, 2.1), numpy.full(5, 1.8), numpy.zeros(5))
    assert stress.largest_device_voltage([quiet, loud]) == pytest.approx(2.1)
    assert stress.largest_device_voltage([loud, quiet]) == pytest.approx(2.1)


def test_device_voltage_refuses_missing_or_unequal_records():
    with pytest.raises(ValueError):
        stress.largest_device_voltage([])
    with pytest.raises(ValueError):
        stress.largest_device_voltage([(numpy.zeros(5), numpy.zeros(4), numpy.zeros(5))])


# limiter bench

def write_limiter(path, drop=None, low=0.0):
    time = numpy.arange(0, 12e-9, 2e-12)
    square = numpy.where((time * CARRIER) % 1 < 0.5, 1.8, 0.0)
    if drop is not None:
        square[(time >= drop) & (time < drop + PERIOD)] = 0.0
    inverse = 1.8 - square
    columns = {"time": time, "v(vdd)": numpy.full_like(time, 1.8), "v(xdut.cmos_p)": low + (1.8 - low) * square / 1.8,
               "v(xdut.cmos_n)": inverse, "v(lo_p)": square, "v(lo_n)": inverse}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][index]:.6e}" for name in columns) for index in range(len(time))]
    (path / "limiter_tb.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().splitlines()}


def test_limiter_bench_counts_a_missed_cycle_and_a_short_swing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_limiter(tmp_path, drop=8e-9 + 0.1 * PERIOD, low=0.36)
    post.limiter_tb()
    found = figures(capsys.readouterr().out)
    assert found["missed_cycles"] == 1
    assert found["first_inverter_swing_fraction"] == pytest.approx(0.8, abs=1e-3)
    assert found["lo_duty"] == pytest.approx(0.5, abs=0.01)
    assert found["lo_high_fraction"] == pytest.approx(1.0, abs=1e-3)


def test_limiter_bench_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.limiter_tb()


# trim span

def test_trim_span_of_a_straight_ramp():
    ratios = [0.94 + 0.008 * code for code in range(16)]
    found = dctest.trim_span(ratios)
    assert found["span"] == pytest.approx(0.12)
    assert found["largest_step"] == pytest.approx(0.008)
    assert found["reversals"] == 0


@pytest.mark.parametrize("ratios", [[1.0, 1.02, 1.01, 1.05], [1.05, 1.01, 1.02, 1.0]])
def test_trim_span_counts_a_reversal_in_both_directions(ratios):
    found = dctest.trim_span(ratios)
    assert found["span"] == pytest.approx(0.05)
    assert found["largest_step"] == pytest.approx(0.04)
    assert found["reversals"] == 1


def test_trim_span_needs_two_codes():
    with pytest.raises(ValueError):
        dctest.trim_span([1.0])
