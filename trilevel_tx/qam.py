from dataclasses import dataclass

import numpy

SAMPLE_RATE = 30.72e6
FFT_SIZE = 2048
USED = 1200
CYCLIC_PREFIX = 144
SYMBOL_LENGTH = FFT_SIZE + CYCLIC_PREFIX

# subcarriers -600 to 600 without DC, as FFT bins
SUBCARRIERS = numpy.concatenate([numpy.arange(-USED // 2, 0), numpy.arange(1, USED // 2 + 1)])
FREQUENCIES = SUBCARRIERS * SAMPLE_RATE / FFT_SIZE


@dataclass(frozen=True)
class Frame:
    samples: numpy.ndarray
    data: numpy.ndarray


def constellation():
    """The 64 points of 64-QAM at unit mean power."""
    levels = numpy.arange(-7, 8, 2)
    return (levels[:, None] + 1j * levels[None, :]).ravel() / numpy.sqrt(42)


def frame(symbols=4, seed=1):
    """OFDM symbols with the normal cyclic prefix and seeded 64-QAM on every used subcarrier, at 30.72 MHz.
    The frame is treated as one period of a periodic record."""
    if symbols < 1:
        raise ValueError("a frame needs at least one symbol")
    generator = numpy.random.default_rng(seed)
    data = constellation()[generator.integers(0, 64, size=(symbols, USED))]
    spectrum = numpy.zeros((symbols, FFT_SIZE), complex)
    spectrum[:, SUBCARRIERS % FFT_SIZE] = data
    body = numpy.fft.ifft(spectrum, axis=1) * numpy.sqrt(FFT_SIZE)
    samples = numpy.concatenate([body[:, -CYCLIC_PREFIX:], body], axis=1).ravel()
    return Frame(samples, data)


def demodulate(samples, symbols):
    """Used subcarriers of each symbol, shape (symbols, USED). The FFT window starts in the middle of the
    cyclic prefix so that a small shift either way stays inside the symbol."""
    samples = numpy.asarray(samples, complex)
    if samples.shape != (symbols * SYMBOL_LENGTH,):
        raise ValueError(f"{samples.shape} samples do not hold {symbols} symbols of {SYMBOL_LENGTH}")
    start = CYCLIC_PREFIX // 2
    windows = samples.reshape(symbols, SYMBOL_LENGTH)[:, start:start + FFT_SIZE]
    return numpy.fft.fft(windows, axis=1)[:, SUBCARRIERS % FFT_SIZE] / numpy.sqrt(FFT_SIZE)
