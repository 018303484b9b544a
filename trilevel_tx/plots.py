import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from . import model, phasor, waveform
from .post import CARRIER, rotating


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


def main():
    plots = {"chain": chain, "model": model_curves}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        raise SystemExit(f"usage: python3 -m trilevel_tx.plots {{{','.join(plots)}}} DATA PICTURE")
    plots[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))


if __name__ == "__main__":
    main()
