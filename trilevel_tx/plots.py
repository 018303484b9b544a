import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from . import compression, model, phasor, sideband, spectrum, waveform
from .post import CARRIER, RATE, rotating


def chain(data_path, picture):
    data = waveform.read(data_path, ["time", "v(rf_out)", "v(env_source)"])
    time = data["time"]
    centres = numpy.arange(time[0] + 1 / CARRIER, time[-1] - 1 / CARRIER, 20e-12)
    envelope = numpy.abs(phasor.demodulate(time, data["v(rf_out)"], CARRIER, centres, rotating))
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.plot(1e9 * time, data["v(env_source)"], color="tab:blue", linewidth=1)
    top.set_ylabel("env source (V)")
    bottom.plot(1e9 * time, data["v(rf_out)"], color="0.75", linewidth=0.4, label="rf_out")
    bottom.plot(1e9 * centres, envelope, color="tab:red", linewidth=1.2, label="carrier amplitude")
    bottom.set_ylabel("rf_out (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def model_curves(parameters_path, picture):
    chain = model.load(parameters_path)
    coefficients = model.harmonics(chain.phi, chain.psi)
    phi = numpy.linspace(0, 2 * numpy.pi, 721)
    carrier = model.carrier(chain, phi)
    error = numpy.degrees(numpy.angle(carrier * numpy.exp(-1j * (phi + numpy.angle(coefficients[1])))))
    measured = numpy.degrees(numpy.angle(chain.psi * numpy.exp(-1j * (chain.phi + numpy.angle(coefficients[1])))))
    quality = model.evm(chain)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.plot(numpy.degrees(phi), error, color="tab:blue", linewidth=1, label="Fourier fit")
    left.plot(numpy.degrees(chain.phi), measured, "o", color="tab:red", markersize=3, label="block run")
    left.set_xlabel("baseband phase (deg)")
    left.set_ylabel("carrier phase error (deg)")
    left.legend(loc="upper right", fontsize=8)
    right.plot(1e9 * chain.step_time, chain.step_response, color="tab:blue", linewidth=1)
    right.axhspan(0.9, 1.1, color="0.9")
    right.set_xlabel("time from env edge (ns)")
    right.set_ylabel("envelope step (normalised)")
    figure.suptitle(f"{chain.corner}: EVM {quality.evm_pct:.2f}%, ACLR {quality.aclr_db:.1f} dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


def output_spectrum(data_path, picture):
    data = waveform.read(data_path, ["time", "v(rf_out)"])
    tones = spectrum.tones(data["time"], data["v(rf_out)"], CARRIER, RATE, sideband.START, sideband.STOP,
                           sideband.ORDERS)
    orders = numpy.array(list(tones))
    levels = 20 * numpy.log10(numpy.abs([tones[order] for order in orders]) / abs(tones[1]))
    figure, axes = pyplot.subplots(figsize=(6, 3), dpi=100)
    axes.vlines(RATE / 1e6 * orders, -80, levels, color="tab:blue", linewidth=2)
    axes.axhline(-28, color="tab:red", linewidth=1, linestyle="--", label="sideband limit")
    axes.set_xlim(-75, 85)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("offset from LO (MHz), phase rotating at +10 MHz")
    axes.set_ylabel("tone (dBc)")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def compression_curve(data_path, picture):
    data = waveform.read(data_path, ["amp_in", "amp_out"])
    output = [phasor.dbm(amplitude) for amplitude in data["amp_out"]]
    linear = numpy.array(output[0]) + 20 * numpy.log10(data["amp_in"] / data["amp_in"][0])
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.plot(1e3 * data["amp_in"], output, "o-", color="tab:blue", markersize=3, label="rf_out")
    axes.plot(1e3 * data["amp_in"], linear, color="0.6", linewidth=1, linestyle="--", label="small-signal gain")
    axes.axhline(compression.op1db(data["amp_in"], data["amp_out"]), color="tab:red", linewidth=1, label="1 dB point")
    axes.set_xscale("log")
    axes.set_xlabel("tone at the D2S input (mV peak differential)")
    axes.set_ylabel("output (dBm)")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def trim_curve(data_path, picture):
    rows = [line.split() for line in Path(data_path).read_text().split("\n")[1:] if line.strip()]
    if len(rows) != 16 or any(len(row) != 3 for row in rows):
        raise ValueError(f"{data_path} must hold code, DC A/B and RF A/B for 16 codes")
    code, dc, rf = (numpy.array([float(row[index]) for row in rows]) for index in range(3))
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.plot(code, rf, "o-", color="tab:blue", markersize=3, label="RF mode, rf_out")
    axes.plot(code, dc, "s-", color="tab:orange", markersize=3, label="DC test, test_out")
    axes.axhspan(0.9, 1.1, color="0.92")
    axes.set_xlabel("trim code")
    axes.set_ylabel("A/B")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    plots = {"chain": chain, "model": model_curves, "spectrum": output_spectrum, "compression": compression_curve,
             "trim": trim_curve}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        raise SystemExit(f"usage: python3 -m trilevel_tx.plots {{{','.join(plots)}}} DATA PICTURE")
    plots[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))


if __name__ == "__main__":
    main()
