import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy

from . import qam, spectrum, stream

OVERSAMPLING = 4
MODEL_RATE = OVERSAMPLING * stream.SYMBOL_RATE
CHANNEL = 18e6
ADJACENT = 20e6
CARRIER_TABLE = 8192
PULSE_POINTS = 8


@dataclass(frozen=True)
class Parameters:
    corner: str
    sample: int
    phi: numpy.ndarray
    psi: numpy.ndarray
    levels: numpy.ndarray
    step_time: numpy.ndarray
    step_response: numpy.ndarray
    envelope_delay: float
    phase_delay: float
    noise_density: float
    noise_note: str


class Quality(NamedTuple):
    evm_pct: float
    aclr_db: float
    alignment: str
    evm_unaligned_pct: float
    aclr_unaligned_db: float


# parameter file

def _field(tree, *keys):
    node = tree
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise ValueError(f"the parameter file has no {'.'.join(keys[:depth + 1])}")
        node = node[key]
    return node


def _numbers(tree, *keys, length=None):
    name = ".".join(keys)
    value = _field(tree, *keys)
    if not isinstance(value, list) or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                              for item in value):
        raise ValueError(f"{name} must be a list of numbers")
    array = numpy.array(value, float)
    if length is not None and len(array) != length:
        raise ValueError(f"{name} holds {len(array)} numbers, not {length}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a number that is not finite")
    return array


def _number(tree, *keys):
    value = _field(tree, *keys)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{'.'.join(keys)} must be a finite number")
    return float(value)


def load(path):
    """Read a parameter file written from the block benches. Every fault in it raises ValueError."""
    try:
        tree = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read the parameter file {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error

    corner, sample = _field(tree, "corner"), _field(tree, "sample")
    if not isinstance(corner, str) or not corner:
        raise ValueError("corner must be a name")
    if not isinstance(sample, int) or isinstance(sample, bool) or sample < 0:
        raise ValueError("sample must be a whole number, 0 for no mismatch")

    phi = _numbers(tree, "phase", "phi_rad")
    if len(phi) < 16:
        raise ValueError(f"phase.phi_rad holds {len(phi)} phases, fewer than 16")
    if numpy.any(numpy.diff(phi) <= 0) or phi[0] < 0 or phi[-1] >= 2 * numpy.pi:
        raise ValueError("phase.phi_rad must increase within [0, 2 pi)")
    gap = numpy.max(numpy.diff(numpy.append(phi, phi[0] + 2 * numpy.pi)))
    if gap > numpy.pi / 4:
        raise ValueError(f"phase.phi_rad leaves a gap of {gap:.3f} rad, so psi is not known around the circle")
    psi = _numbers(tree, "phase", "re", length=len(phi)) + 1j * _numbers(tree, "phase", "im", length=len(phi))

    levels = numpy.array([complex(*_numbers(tree, "levels", name, length=2)) for name in ("zero", "mid", "full")])
    if abs(levels[2] - levels[0]) == 0:
        raise ValueError("the full level equals the zero level")

    step_time = _numbers(tree, "step", "time_s")
    step_response = _numbers(tree, "step", "response", length=len(step_time))
    if len(step_time) < 2 or numpy.any(numpy.diff(step_time) <= 0):
        raise ValueError("step.time_s must hold at least two increasing times")
    # a step left in volts would pass as a gain, so the normalisation is checked here
    if abs(step_response[0]) > 0.1 or abs(step_response[-1] - 1) > 0.1:
        raise ValueError("step.response must start at 0 and settle at 1")

    density = _number(tree, "noise", "floor_v2_per_hz")
    if density < 0:
        raise ValueError("noise.floor_v2_per_hz must not be negative")
    note = _field(tree, "noise", "note")
    if not isinstance(note, str):
        raise ValueError("noise.note must be text")

    return Parameters(corner, sample, phi, psi, levels, step_time, step_response,
                      _number(tree, "delays", "envelope_s"), _number(tree, "delays", "phase_s"), density, note)


# carrier phasor against baseband phase

def harmonics(phi, psi):
    """Fourier coefficients c_k of psi(phi) = sum c_k exp(j k phi), as many orders as phases, about order 1.
    A least-squares fit, so unevenly spaced phases are allowed; on an even grid it is the DFT."""
    count = len(phi)
    orders = numpy.arange(1 - (count + 1) // 2, 1 - (count + 1) // 2 + count)
    basis = numpy.exp(1j * numpy.outer(phi, orders))
    coefficients = numpy.linalg.lstsq(basis, psi, rcond=None)[0]
    if abs(coefficients[orders == 1][0]) == 0:
        raise ValueError("psi has no component at order 1")
    return dict(zip(orders.tolist(), coefficients))


def carrier(parameters, phi):
    """psi(phi) from its Fourier series, scaled so that the wanted order has unit magnitude."""
    coefficients = harmonics(parameters.phi, parameters.psi)
    grid = 2 * numpy.pi * numpy.arange(CARRIER_TABLE + 1) / CARRIER_TABLE
    table = sum(value * numpy.exp(1j * order * grid) for order, value in coefficients.items())
    table /= abs(coefficients[1])
    angle = numpy.mod(numpy.asarray(phi, float), 2 * numpy.pi)
    return numpy.interp(angle, grid, table.real) + 1j * numpy.interp(angle, grid, table.imag)


def phase_sideband(phi, psi, orders=range(-7, 9)):
    """Largest unwanted tone with the phase rotating at full envelope, in dBc against order 1, and its order.
    Tone k sits at LO + k times the rotation rate, and its phasor is P(full) c_k, so P(full) cancels."""
    coefficients = harmonics(phi, psi)
    missing = [order for order in orders if order not in coefficients]
    if missing:
        raise ValueError(f"{len(phi)} phases do not resolve orders {missing}")
    return spectrum.sideband_dbc({order: coefficients[order] for order in orders}, wanted=1, excluded=(0,))


def sideband(parameters, orders=range(-7, 9)):
    return phase_sideband(parameters.phi, parameters.psi, orders)


# chain output

def _step(parameters, time):
    return numpy.interp(time, parameters.step_time, parameters.step_response, left=0.0,
                        right=parameters.step_response[-1])


def _half_time(parameters):
    time, response = parameters.step_time, parameters.step_response
    above = numpy.nonzero(response >= 0.5)[0]
    if len(above) == 0:
        raise ValueError("the step response never reaches 0.5")
    index = above[0]
    if index == 0:
        return time[0]
    return numpy.interp(0.5, response[index - 1:index + 1], time[index - 1:index + 1])


def _pulse(parameters, delay, sample_rate, length):
    """One symbol's pulse s(t - delay) - s(t - delay - T), averaged over each output sample and folded onto a
    periodic record of the given length."""
    period = 1 / stream.SYMBOL_RATE
    first = math.floor((delay + parameters.step_time[0]) * sample_rate) - 1
    last = math.ceil((delay + parameters.step_time[-1] + period) * sample_rate) + 1
    if last - first >= length:
        raise ValueError("the step response is longer than the record")
    index = numpy.arange(first, last + 1)
    offsets = (numpy.arange(PULSE_POINTS) + 0.5) / PULSE_POINTS - 0.5
    time = (index[:, None] + offsets[None, :]) / sample_rate - delay
    pulse = numpy.mean(_step(parameters, time) - _step(parameters, time - period), axis=1)
    folded = numpy.zeros(length)
    numpy.add.at(folded, index % length, pulse)
    return folded


def _delayed_phase(phi, shift):
    """phi delayed by shift samples on a periodic record, interpolating the unwrapped phase between samples."""
    whole = math.floor(shift)
    fraction = shift - whole
    rolled = numpy.roll(phi, whole)
    step = numpy.angle(numpy.exp(1j * (rolled - numpy.roll(rolled, 1))))
    return rolled - fraction * step


def output(parameters, codes, phi, sample_rate, seed=1):
    """Complex envelope at the output, one period of a periodic record sampled at sample_rate.

    codes are the envelope symbols at the stream rate (0, 1, 2; fractional codes take the level phasors
    interpolated), and phi is the baseband phase at sample_rate over the same time. Each step between
    levels follows the step response, placed so that its 50% point falls d_env after the symbol edge. The
    phase is delayed by d_phase. S is the one-sided density of the real output, so white complex noise of
    2S per hertz (peak phasor) is added over the whole sample rate."""
    codes = numpy.asarray(codes, float)
    phi = numpy.asarray(phi, float)
    oversampling = round(sample_rate / stream.SYMBOL_RATE)
    if oversampling < 1 or abs(sample_rate / stream.SYMBOL_RATE - oversampling) > 1e-9:
        raise ValueError(f"the sample rate {sample_rate:g} Hz is not a whole multiple of the stream rate")
    if codes.ndim != 1 or phi.shape != (len(codes) * oversampling,):
        raise ValueError(f"{len(phi)} phases do not match {len(codes)} codes at {oversampling} samples each")
    if numpy.any(codes < 0) or numpy.any(codes > 2) or not numpy.all(numpy.isfinite(phi)):
        raise ValueError("codes must lie in [0, 2] and phases must be finite")

    # envelope through the pulse response
    levels = parameters.levels
    weights = numpy.interp(codes, [0, 1, 2], levels.real) + 1j * numpy.interp(codes, [0, 1, 2], levels.imag)
    impulses = numpy.zeros(len(phi), complex)
    impulses[::oversampling] = weights
    delay = parameters.envelope_delay - _half_time(parameters)
    pulse = _pulse(parameters, delay, sample_rate, len(phi))
    envelope = numpy.fft.ifft(numpy.fft.fft(impulses) * numpy.fft.fft(pulse))

    phase = _delayed_phase(phi, parameters.phase_delay * sample_rate)
    result = envelope * carrier(parameters, phase)

    if parameters.noise_density > 0:
        generator = numpy.random.default_rng(seed)
        deviation = math.sqrt(parameters.noise_density * sample_rate)
        result += deviation * (generator.standard_normal(len(phi)) + 1j * generator.standard_normal(len(phi)))
    return result


# 64-QAM through the chain

def _resample(samples, length, delay=0.0, rate=1.0):
    """Periodic FFT resampling to length points, delayed by delay seconds at the input's rate."""
    count = len(samples)
    frequencies = numpy.fft.fftfreq(count, 1 / rate)
    source = numpy.fft.fft(samples) * numpy.exp(-2j * numpy.pi * frequencies * delay)
    target = numpy.zeros(length, complex)
    if length == count:
        target = source
    elif length > count:
        half = count // 2
        target[:half] = source[:half]
        target[length - (count - half) + 1:] = source[half + 1:]
        if count % 2:
            target[half] = source[half]
        else:
            # the shared Nyquist bin is split between both ends to keep a real signal real
            target[half] = target[length - half] = source[half] / 2
    else:
        half = length // 2
        target[:half] = source[:half]
        target[length - half + 1:] = source[count - half + 1:]
        if length % 2:
            target[half] = source[half]
            target[length - half] = source[count - half]
    return numpy.fft.ifft(target) * length / count


def _time_shift(cross, count=40):
    """The delay t that maximises |sum cross_k exp(j 2 pi f_k t)| over the used subcarriers."""
    padding = 16
    bins = numpy.zeros(qam.FFT_SIZE * padding, complex)
    bins[qam.SUBCARRIERS % len(bins)] = cross
    index = int(numpy.argmax(numpy.abs(numpy.fft.ifft(bins))))
    if index > len(bins) // 2:
        index -= len(bins)
    resolution = 1 / (padding * qam.SAMPLE_RATE)

    def fit(time):
        return abs(numpy.sum(cross * numpy.exp(2j * numpy.pi * qam.FREQUENCIES * time)))

    low, high = (index - 1) * resolution, (index + 1) * resolution
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(count):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(left) > fit(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def _receive(transmitted, frame, symbols):
    """EVM in percent on the used subcarriers, after one complex gain and one time shift are removed."""
    received = _resample(transmitted, len(frame.samples))
    measured = qam.demodulate(received, symbols)
    reference = qam.demodulate(frame.samples, symbols)
    cross = numpy.sum(measured * reference.conj(), axis=0)
    rotation = numpy.exp(2j * numpy.pi * qam.FREQUENCIES * _time_shift(cross))
    gain = numpy.sum(cross * rotation) / numpy.sum(abs(reference) ** 2)
    error = measured * rotation / gain - reference
    return 100 * math.sqrt(numpy.sum(abs(error) ** 2) / numpy.sum(abs(reference) ** 2))


def aclr(samples, sample_rate=MODEL_RATE):
    """Worse adjacent channel at +-20 MHz against the main channel, each 18 MHz wide, in dB, for one period of a
    periodic complex envelope."""
    power = abs(numpy.fft.fft(samples)) ** 2
    frequency = numpy.fft.fftfreq(len(samples), 1 / sample_rate)
    main = numpy.sum(power[abs(frequency) <= CHANNEL / 2])
    adjacent = max(numpy.sum(power[abs(frequency - side) <= CHANNEL / 2]) for side in (ADJACENT, -ADJACENT))
    if main == 0:
        raise ValueError("the main channel holds no power")
    return 10 * math.log10(max(adjacent, 1e-300) / main)


def evm(parameters, seed=1, symbols=4, quantise=True, clip=1.0):
    """EVM and ACLR of a 20 MHz 64-QAM frame through the chain, with the envelope aligned to the phase and
    without. clip is the envelope, as a fraction of the frame's peak, that maps to the full code.
    quantise=False bypasses the three-level modulator and sends the envelope itself."""
    # below about 0.75 of peak the envelope rests at full scale long enough to overload the second-order loop,
    # and the EVM jumps past 100%, so clip is kept near the peak
    if not 0.8 <= clip <= 1:
        raise ValueError("clip must lie in [0.8, 1]")
    frame = qam.frame(symbols, seed)
    factor = round(stream.SYMBOL_RATE / qam.SAMPLE_RATE)
    length = len(frame.samples) * factor * OVERSAMPLING

    # envelope path
    baseband = _resample(frame.samples, length)
    envelope = numpy.minimum(abs(baseband[::OVERSAMPLING]) / (clip * abs(baseband).max()), 1.0)
    if quantise:
        # two periods, so that the loop has settled into the periodic record
        codes = stream.three_level(numpy.tile(envelope, 2).tolist())[len(envelope):]
    else:
        codes = 2 * envelope

    # alignment of the phase path
    period = 1 / stream.SYMBOL_RATE
    transfer = period if quantise else 0.0
    lag = transfer + period / 2 + parameters.envelope_delay - parameters.phase_delay
    parts = ["one stream sample (signal transfer)"] if quantise else []
    parts += ["half a sample (hold)", f"d_env {parameters.envelope_delay * 1e9:.3f} ns"]
    alignment = (f"phase path delayed {lag * 1e9:.3f} ns = {' + '.join(parts)} - d_phase "
                 f"{parameters.phase_delay * 1e9:.3f} ns; envelope {clip:g} of peak at full code; "
                 "receiver removes one gain and one time shift")

    results = []
    for delay in (lag, 0.0):
        phase = numpy.angle(_resample(frame.samples, length, delay, qam.SAMPLE_RATE) if delay else baseband)
        transmitted = output(parameters, codes, phase, MODEL_RATE, seed)
        results.append((_receive(transmitted, frame, symbols), aclr(transmitted)))
    (evm_aligned, aclr_aligned), (evm_unaligned, aclr_unaligned) = results
    return Quality(evm_aligned, aclr_aligned, alignment, evm_unaligned, aclr_unaligned)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sideband, EVM and ACLR of the chain model from a parameter file.")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--symbols", type=int, default=4, help="OFDM symbols in the 64-QAM frame")
    arguments = parser.parse_args(argv)
    try:
        parameters = load(arguments.parameters)
        dbc, _ = sideband(parameters)
        quality = evm(parameters, symbols=arguments.symbols)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model_sideband_dbc = {dbc:.3f}")
    print(f"evm_pct = {quality.evm_pct:.4f}")
    print(f"aclr_db = {quality.aclr_db:.3f}")
    print(f"# {quality.alignment}")
    print(f"# unaligned: evm_pct {quality.evm_unaligned_pct:.4f}, aclr_db {quality.aclr_unaligned_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
