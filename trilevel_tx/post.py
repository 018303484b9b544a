import os
import re
import sys
from pathlib import Path

import numpy

from . import bias, compression, phasor, power, settling, stream, stress, timing, waveform

CARRIER = 2.6e9
RATE = 10e6
PHASES = ["v(xdut.ph_ip)", "v(xdut.ph_in)", "v(xdut.ph_qp)", "v(xdut.ph_qn)"]
DRIVER = ["v(vdda)", "v(xdut.xdriver.drain)", "v(xdut.xdriver.cascode)", "v(xdut.xdriver.gate)"]
# the sequencer's outputs while a low test_en resets it, which benches without the logic hold them at
SEQUENCER_RESET = {"v(xdut.run)": 1, "v(xdut.force_n)": 1, "v(xdut.sel_ip)": 0, "v(xdut.sel_in)": 0, "v(xdut.sel_qp)": 0,
                   "v(xdut.sel_qn)": 0}
# Read the outputs from 1 ns: in co-simulation they start low at the operating point and reach their reset levels
# after the logic's 300 ps delay, the bridges and the buffers (0.39 ns at tt).
SEQUENCER_SETTLED = 1e-9
# a modulator switch with its source at the bottom of the swing (0.05 V) turns on here at ss_hot, the lowest of the corners
SWITCH_ON = 0.72


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def say(name, value):
    print(f"{name} = {value:.6g}")


def rotating(time):
    return 2 * numpy.pi * RATE * time


def stream_symbols(path=Path("benches/env_stream.spice")):
    """The codes and first edge of the chain bench's env stream, from its generated file."""
    text = path.read_text()
    found = re.search(r"(?m)^\* codes ([012]+) from (\S+) s$", text)
    if not found:
        raise ValueError(f"{path} has no codes line")
    return [int(code) for code in found[1]], float(found[2])


def iq_gap_ps(data, start, phases=PHASES):
    pairs = ((phases[0], phases[1]), (phases[2], phases[3]))
    return 1e12 * min(timing.gaps(data["time"], data[one], data[other], SWITCH_ON, start).min() for one, other in pairs)


def outputs_off_reset(data, supply, levels, start):
    """How many outputs leave their reset level (1 high, 0 low) at any sample from start, judged at half the local
    supply."""
    late = numpy.asarray(data["time"], float) >= start
    if not late.any():
        raise ValueError(f"no sample after {start} s")
    half = numpy.asarray(supply, float)[late] / 2
    return sum(bool(numpy.any((numpy.asarray(data[name], float)[late] >= half) != bool(level))) for name, level in levels.items())


def pulses(time, value, level, start):
    """Each pulse above level that begins after start, as (rise, fall) crossing times."""
    rises = timing.crossings(time, value, level, True)
    falls = timing.crossings(time, value, level, False)
    found = []
    for rise in rises[rises >= start]:
        after = falls[falls > rise]
        if len(after):
            found.append((rise, after[0]))
    if not found:
        raise ValueError(f"no whole pulse above {level} V after {start} s")
    return found


def phase_high_fraction(time, value, supply, start, level=SWITCH_ON):
    """The lowest peak of the pulses after start, as a fraction of the mean supply over them."""
    time, value, supply = (numpy.asarray(array, float) for array in (time, value, supply))
    found = pulses(time, value, level, start)
    peaks = [value[(time >= rise) & (time <= fall)].max() for rise, fall in found]
    return min(peaks) / supply[time >= found[0][0]].mean()


def phase_duty(time, value, start, level=SWITCH_ON, period=1 / CARRIER):
    """The shortest time above level of the pulses after start, as a fraction of the period."""
    return min(fall - rise for rise, fall in pulses(time, value, level, start)) / period


def lo_buffer(name, start, rf=True):
    phases = ["v(ph_ip)", "v(ph_in)", "v(ph_qp)", "v(ph_qn)"]
    data = waveform.read(folder() / f"{name}.txt", ["time", *phases, *(["v(vdd)"] if rf else [])])
    say("iq_gap_ps", iq_gap_ps(data, start, phases))
    if rf:
        say("phase_high_fraction", min(phase_high_fraction(data["time"], data[phase], data["v(vdd)"], start) for phase in phases))
        say("phase_duty", min(phase_duty(data["time"], data[phase], start) for phase in phases))


def limiter_tb(start=8e-9):
    names = ["v(vdd)", "v(xdut.cmos_p)", "v(xdut.cmos_n)", "v(lo_p)", "v(lo_n)"]
    data = waveform.read(folder() / "limiter_tb.txt", ["time", *names])
    window = data["time"] >= start
    supply = data["v(vdd)"][window].mean()
    swing = min(numpy.ptp(data[name][window]) for name in ("v(xdut.cmos_p)", "v(xdut.cmos_n)"))
    say("first_inverter_swing_fraction", swing / supply)
    expected = int((data["time"][-1] - start) * CARRIER)
    counted = min(len(timing.crossings(data["time"][window], data[name][window], supply / 2, True)) for name in ("v(lo_p)", "v(lo_n)"))
    say("missed_cycles", max(expected - counted, 0))
    say("lo_high_fraction", min(phase_high_fraction(data["time"], data[name], data["v(vdd)"], start, supply / 2) for name in ("v(lo_p)", "v(lo_n)")))
    say("lo_duty", min(numpy.mean([fall - rise for rise, fall in pulses(data["time"], data[name], supply / 2, start)]) * CARRIER
                       for name in ("v(lo_p)", "v(lo_n)")))


def chain():
    names = ["v(rf_out)", "i(vsupply)", "i(vsupplya)", "v(supply)", "v(supplya)", *PHASES, *DRIVER, "v(vdd)", *SEQUENCER_RESET]
    data = waveform.read(folder() / "chain.txt", ["time", *names])
    codes, start = stream_symbols()
    symbol = 1 / stream.SYMBOL_RATE
    # a full symbol after a full one, read over its last carrier period less the chain's delay
    centres = [start + (index + 1) * symbol - 0.5 / CARRIER for index in range(1, len(codes))
               if codes[index] == 2 and codes[index - 1] == 2]
    if not centres:
        raise ValueError("the stream holds no two full symbols in a row")
    full = numpy.abs(phasor.demodulate(data["time"], data["v(rf_out)"], CARRIER, centres, rotating))
    say("full_level_dbm", phasor.dbm(numpy.mean(full)))
    window = data["time"] >= start
    supplies = [(data[volts][window], data[amps][window]) for volts, amps in (("v(supply)", "i(vsupply)"), ("v(supplya)", "i(vsupplya)"))]
    say("power_mw", 1e3 * power.average_power(data["time"][window], supplies))
    say("iq_gap_ps", iq_gap_ps(data, start))
    vdda, drain, cascode, gate = (data[name][window] for name in DRIVER)
    say("driver_device_v", stress.largest_device_voltage([(cascode, gate, 0 * gate), (drain, vdda, cascode)]))
    say("sequencer_moved_outputs", outputs_off_reset(data, data["v(vdd)"], SEQUENCER_RESET, SEQUENCER_SETTLED))


# leakage: env at zero until the step to full level, each read in the 3 ns before its end once the biases are quiet
LEAKAGE_STEP = 14e-9
LEAKAGE_END = 24e-9
LEVEL_WINDOW = 3e-9


def leakage():
    data = waveform.read(folder() / "leakage.txt", ["time", "v(rf_out)", *bias.NODES])
    drift = max(bias.settled(data, LEAKAGE_STEP, bias.QUIET), bias.settled(data, LEAKAGE_END, bias.REFERENCE))
    zero = phasor.level(data["time"], data["v(rf_out)"], CARRIER, LEAKAGE_STEP - LEVEL_WINDOW, LEAKAGE_STEP)
    full = phasor.level(data["time"], data["v(rf_out)"], CARRIER, LEAKAGE_END - LEVEL_WINDOW, LEAKAGE_END)
    say("leakage_dbc", 20 * numpy.log10(abs(zero) / abs(full)))
    say("bias_drift_of_limit", drift)


# settling: the three levels held for the targets, then one symbol each of SETTLING_LEVELS from SETTLING_START
SETTLING_HOLD = 14e-9
SETTLING_TARGETS = {0: 14e-9, 0.25: 14e-9 + SETTLING_HOLD, 0.5: 14e-9 + 2 * SETTLING_HOLD}
SETTLING_START = 14e-9 + 2 * SETTLING_HOLD + 1e-9
SETTLING_LEVELS = [0.25, 0, 0.5, 0, 0.25, 0.5]


def settle():
    data = waveform.read(folder() / "settling.txt", ["time", "v(rf_out)", *bias.NODES])
    time, value = data["time"], data["v(rf_out)"]
    drift = max(bias.settled(data, at, bias.QUIET) for at in SETTLING_TARGETS.values())
    targets = {level: phasor.level(time, value, CARRIER, at - LEVEL_WINDOW, at) for level, at in SETTLING_TARGETS.items()}
    symbol = 1 / stream.SYMBOL_RATE
    worst, previous, unsettled = 0.0, 0.5, 0
    for index, level in enumerate(SETTLING_LEVELS):
        edge = SETTLING_START + index * symbol
        centres = numpy.arange(edge - 0.2e-9, edge + symbol, 2e-12)
        trace = phasor.demodulate(time, value, CARRIER, centres)
        try:
            delay = settling.settling_time(centres, trace, edge, targets[previous], targets[level], until=edge + symbol)
        except settling.Unsettled:
            # a step still outside the band at the next edge counts as the whole symbol, a lower bound
            delay, unsettled = symbol, unsettled + 1
        worst, previous = max(worst, delay), level
    say("settle_ns", 1e9 * worst)
    say("unsettled_steps", unsettled)
    say("bias_drift_of_limit", drift)


def startup():
    data = waveform.read(folder() / "startup.txt", ["time", "v(rf_out)", "v(xdut.lo_p)", "v(xdut.lo_n)"])
    stop = data["time"][-1]
    level = phasor.dbm(abs(phasor.level(data["time"], data["v(rf_out)"], CARRIER, stop - 4e-9, stop)))
    late = data["time"] >= stop - 2e-9
    swinging = all(data[name][late].min() < 0.1 * data[name][late].max() and data[name][late].max() > 1.4
                   for name in ("v(xdut.lo_p)", "v(xdut.lo_n)"))
    say("startup_level_dbm", level)
    say("started", float(swinging and level >= -3))


def compress():
    data = waveform.read(folder() / "compression.txt", ["amp_in", "amp_out"])
    say("op1db_dbm", compression.op1db(data["amp_in"], data["amp_out"]))


def main():
    benches = {"chain": chain, "compression": compress, "limiter_tb": limiter_tb, "lo_buffer_tb": lambda: lo_buffer("lo_buffer_tb", 3.5e-9),
               "lo_buffer_test_tb": lambda: lo_buffer("lo_buffer_test_tb", 1e-9, rf=False), "leakage": leakage, "settling": settle, "startup": startup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: python3 -m trilevel_tx.post {{{','.join(benches)}}}")
    benches[sys.argv[1]]()


if __name__ == "__main__":
    main()
