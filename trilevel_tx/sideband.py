from pathlib import Path

import numpy

from . import bias, blocks, model, phasor, spectrum, waveform
from .deck import carrier_run, preamble, simulate
from .post import CARRIER, RATE, say

# the chain settles for 24 ns, then one period of the 10 MHz rotation; the window waits for the biases (bias.settled),
# and at 20 ns bias_out still moved 0.55 mV in 5 ns in one sample at ss_cold
START = 24e-9
STOP = 124e-9
ORDERS = range(-7, 9)


def chain():
    lines = preamble("trilevel_tx sideband: full envelope, phase rotating at 10 MHz, 24 ns then a 100 ns window", "held")
    lines += [f".param rate = {RATE:g} phase = 0", f'.include "{Path.cwd()}/benches/baseband.spice"',
              f'.include "{Path.cwd()}/benches/lo.spice"', "venv env_source 0 0.5", *blocks.code_8(),
              ".control", "set num_threads=1", f"save v(rf_out) {' '.join(bias.NODES)}", carrier_run(STOP + 0.2e-9),
              "set wr_singlescale", "set wr_vecnames", f"wrdata sideband.txt v(rf_out) {' '.join(bias.NODES)}", ".endc"]
    data = waveform.read(simulate("sideband", lines), ["time", "v(rf_out)", *bias.NODES])
    drift = bias.settled(data, START, bias.QUIET)
    return spectrum.tones(data["time"], data["v(rf_out)"], CARRIER, RATE, START, STOP, ORDERS), drift


def main():
    tones, drift = chain()
    worst, order = spectrum.sideband_dbc(tones)
    say("sideband_dbc", worst)
    say("sideband_order", order)
    say("carrier_full_dbc", 20 * numpy.log10(abs(tones[0]) / abs(tones[1])))
    say("wanted_dbm", phasor.dbm(abs(tones[1])))
    say("bias_drift_of_limit", drift)

    # the model's sideband from the block run at the same corner and sample
    phases, psi, delay = blocks.phase_transfer()
    predicted, predicted_order = model.phase_sideband(phases, psi, ORDERS)
    say("model_sideband_dbc", predicted)
    say("model_sideband_order", predicted_order)
    say("model_agreement_db", abs(predicted - worst))
    say("phase_delay_ns", 1e9 * delay)


if __name__ == "__main__":
    main()
