from pathlib import Path

import numpy

from . import bias, dctest, phasor, timing, waveform
from .deck import carrier_run, simulate
from .deck import preamble as shared_preamble
from .post import CARRIER, PHASES, SWITCH_ON, say

LEVELS = (0.0, 0.25, 0.5)
PHASE = numpy.pi / 4
UNTRIMMED = 8
BIASES = ["v(xdut.tap_cs)", "v(xdut.tap_cd)", "v(xdut.lift_bias)", "v(xdut.xdriver.bias)"]
SAVED = list(dict.fromkeys(BIASES + bias.NODES))

# test-mode timing: tester pulses on lo_i_p, code and level holds
PULSE = 2e-9
TO_QUADRANT_0 = 3
TO_QUADRANT_2 = 4
TO_RF_MODE = 5
HOLD_CODE = 4e-9
# Each quadrant's first code waits longer: after the quadrant changes, the RF biases take tens of ns, and with 4 ns
# code 0 read A/B_dc 0.012 higher at ss_hot than with 12.
ENTRY_HOLD = 28e-9
HOLD_LEVEL = 12e-9
# Read a level once test_out moves under 0.5 mV in its last ns: the CS divider's pole (about 4 ns) then leaves about
# 2 mV of a 70 to 140 mV step. With 4 ns holds the steps still moved 1.2 to 1.9 mV a ns at ss_hot and A/B_dc read
# 0.017 low.
READING_DRIFT = 0.5e-3
# test_bias_shift reads the biases after a hold of its own at code 8 and env = 0 before the exit: the string follows
# the supply's IR drop through the replica loop and still moved 0.18 mV in 5 ns at ss_cold 24 ns after a code change
BIAS_HOLD = 32e-9
SAMPLE = 1e-9
EDGE = 100e-12
LO_EDGE = 40e-12

# rf run: from an operating point with the LO running, each code settles at env = 0 and each level is held, so every
# reading waits for the biases (bias.settled)
RF_SETTLE = 14e-9
# A code change moves tap_cs about 4 mV a code and the D2S current with it, so after one the wait grows by 1 ns a
# code: 22 ns after a change of 15 codes left bias_out moving 0.58 mV in 5 ns at ss_hot.
RF_SETTLE_PER_CODE = 1e-9
RF_HOLD = 12e-9
RF_WINDOW = 3e-9

class Timeline:
    """Piecewise-linear sources built step by step, with 100 ps edges."""

    def __init__(self, **levels):
        self.points = {name: [(0.0, value)] for name, value in levels.items()}
        self.now = 0.0

    def set(self, name, value, at=None, edge=EDGE):
        at = self.now if at is None else at
        last = self.points[name][-1][1]
        if value != last:
            self.points[name] += [(at, last), (at + edge, value)]

    def run_lo(self, seconds):
        """The LO running for about this long, stopped where lo_i_p is high (lo_q lags lo_i)."""
        period = 1 / CARRIER
        offsets = {"lo": 0, "lo_i_n": 0.5, "lo_q_p": 0.25, "lo_q_n": 0.75}
        start, cycles = self.now + LO_EDGE, int(seconds * CARRIER)
        for name, offset in offsets.items():
            phase = (offset + 1) % 1
            for cycle in range(cycles + 1):
                rise, fall = start + (cycle + phase) * period, start + (cycle + phase + 0.5) * period
                self.set(name, 1, rise - LO_EDGE / 2, LO_EDGE)
                self.set(name, 0, fall - LO_EDGE / 2, LO_EDGE)
        stop = start + (cycles + 1) * period + period / 8
        for name, level in {"lo": 1, "lo_i_n": 0, "lo_q_p": 0, "lo_q_n": 1}.items():
            if self.points[name][-1][0] > stop:
                self.points[name] = [point for point in self.points[name] if point[0] < stop - LO_EDGE]
                self.points[name].append((stop - LO_EDGE, self.points[name][-1][1]))
            self.set(name, level, stop, LO_EDGE)
        self.now = stop + LO_EDGE

    def wait(self, seconds):
        self.now += seconds

    def pwl(self, name):
        return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in self.points[name]) + ")"

    def smooth(self, name):
        """The timeline as a B-source expression of tanh steps, 80% of each edge from 10% to 90%, with no breakpoints."""
        points = self.points[name]
        terms = [f"{points[0][1]:.6g}"]
        for (start, before), (stop, after) in zip(points, points[1:]):
            if after != before:
                width = 0.8 * (stop - start) / (2 * numpy.arctanh(0.8))
                terms.append(f"{after - before:.6g} * (0.5 + 0.5 * tanh((time - {(start + stop) / 2:.6g}) / {width:.4g}))")
        return " + ".join(terms)


def code_bits(code):
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}


def preamble(title, sequencer):
    return shared_preamble(title, sequencer) + [f".param rate = 0 phase = {PHASE}", f'.include "{Path.cwd()}/benches/baseband.spice"']


def trim_sources(levels):
    return [f"vtrim{bit} trim{bit} 0 {levels[f'trim{bit}']}" for bit in range(4)]


def dc_test():
    """Test mode with the sequencer: every code and level in quadrant 0, then in quadrant 2, then back to RF mode."""
    line = Timeline(lo=0, lo_i_n=0, lo_q_p=0, lo_q_n=0, test=0, env=0, **code_bits(0))
    samples = {}
    line.run_lo(3e-9)
    line.wait(1e-9)
    line.set("test", 1)
    line.wait(2e-9)
    line.set("lo", 0)
    line.wait(PULSE / 2)

    def pulses(count):
        for _ in range(count):
            line.set("lo", 1)
            line.wait(PULSE / 2)
            line.set("lo", 0)
            line.wait(PULSE / 2)

    def sweep(quadrant):
        for code in range(16):
            for bit, value in code_bits(code).items():
                line.set(bit, value)
            line.wait(HOLD_CODE)
            for level in LEVELS:
                line.set("env", level)
                line.wait(HOLD_LEVEL)
                samples[quadrant, code, level] = line.now
            line.set("env", 0)

    pulses(TO_QUADRANT_0)
    line.wait(ENTRY_HOLD)
    sweep(0)
    for bit, value in code_bits(0).items():
        line.set(bit, value)
    pulses(TO_QUADRANT_2)
    line.wait(ENTRY_HOLD)
    sweep(2)
    for bit, value in code_bits(UNTRIMMED).items():
        line.set(bit, value)
    line.wait(BIAS_HOLD)
    bias_sample = line.now
    pulses(TO_RF_MODE)
    line.set("test", 0)
    line.wait(1e-9)
    line.run_lo(3e-9)
    line.wait(1e-9)
    stop = line.now
    lines = preamble("abtrim: DC test mode with the sequencer", "cosim")
    lines += ["* tester: the LO stopped with lo_i_p high, then lo_i_p's steps, then the LO again",
              *[f"vlo{index} {pin}_source 0 {scaled(line.pwl(name), '{vdd}')}\nrlo{index} {pin}_source {pin} 50"
                for index, (name, pin) in enumerate((("lo", "lo_i_p"), ("lo_i_n", "lo_i_n"), ("lo_q_p", "lo_q_p"), ("lo_q_n", "lo_q_n")))],
              f"venv env_source 0 {line.pwl('env')}",
              f"vtest test_en 0 {scaled(line.pwl('test'), '{vdd}')}",
              *[f"vtrim{bit} trim{bit} 0 {scaled(line.pwl(f'trim{bit}'), '{vdda}')}" for bit in range(4)],
              "rmeter test_out 0 10meg",
              ".control", "set num_threads=1", f"save v(test_out) {' '.join(PHASES)} {' '.join(SAVED)}",
              f"tran 10p {stop:.6g} 0 50p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata dc.txt v(test_out) {' '.join(PHASES)} {' '.join(SAVED)}", ".endc"]
    data = waveform.read(simulate("dc", lines), ["time", "v(test_out)", *PHASES, *SAVED])
    reading = {key: mean(data, "v(test_out)", at - SAMPLE, at) for key, at in samples.items()}
    bias.settled(data, bias_sample, bias.STILL, BIASES)
    biases = {name: mean(data, name, bias_sample - SAMPLE, bias_sample) for name in BIASES}
    drift = max(abs(mean(data, "v(test_out)", at - SAMPLE, at) - mean(data, "v(test_out)", at - 2 * SAMPLE, at - SAMPLE))
                for at in samples.values())
    if drift > READING_DRIFT:
        raise bias.Unsettled(f"test_out moved {1e3 * drift:.3f} mV in the last ns of a level, more than "
                             f"{1e3 * READING_DRIFT:g} mV")
    gap = min(timing.gaps(data["time"], data[one], data[other], SWITCH_ON).min()
              for one, other in ((PHASES[0], PHASES[1]), (PHASES[2], PHASES[3])))
    return reading, biases, gap, drift


def scaled(pwl, supply):
    """A 0/1 timeline as CMOS levels of a supply."""
    head, points = pwl.split("(", 1)
    words = points.rstrip(")").split()
    return head + "(" + " ".join(word if index % 2 == 0 else (supply if float(word) else "0")
                                 for index, word in enumerate(words)) + ")"


def mean(data, name, start, stop):
    window = (data["time"] >= start) & (data["time"] <= stop)
    if not window.any():
        raise ValueError(f"no sample of {name} between {start:g} and {stop:g} s")
    return float(numpy.mean(data[name][window]))


def rf_test(codes):
    """RF mode, one run: each code settles at env = 0, then env is held at 0.25 and 0.5 V; phasors at the D2S output
    and at rf_out, and the biases at env = 0 of the first code."""
    line = Timeline(env=0, **code_bits(codes[0]))
    reads = {}
    for index, code in enumerate(codes):
        for bit, value in code_bits(code).items():
            line.set(bit, value)
        line.wait(RF_SETTLE + (abs(code - codes[index - 1]) * RF_SETTLE_PER_CODE if index else 0))
        reads[code, 0.0] = line.now
        for level in LEVELS[1:]:
            line.set("env", level)
            line.wait(RF_HOLD)
            reads[code, level] = line.now
        line.set("env", 0)
    stop = line.now
    name = "rf" + "_".join(str(code) for code in codes)
    lines = preamble(f"abtrim: RF levels at codes {', '.join(str(code) for code in codes)}", "held")
    # Shape env and the trim pins as tanh steps, as the LO: with pwl corners a run aborted on "timestep too small" at
    # the 26 ns edge at every corner, and moving the corners off the step cap's grid did not help.
    lines += [f'.include "{Path.cwd()}/benches/lo.spice"', f"benv env_source 0 v = {line.smooth('env')}", "vtest test_en 0 0",
              *[f"btrim{bit} trim{bit} 0 v = {{vdda}} * ({line.smooth(f'trim{bit}')})" for bit in range(4)],
              ".control", "set num_threads=1", f"save v(rf_out) v(xdut.d2s_out) {' '.join(SAVED)}",
              carrier_run(stop), "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(rf_out) v(xdut.d2s_out) {' '.join(SAVED)}", ".endc"]
    data = waveform.read(simulate(name, lines), ["time", "v(rf_out)", "v(xdut.d2s_out)", *SAVED])
    first = reads[codes[0], 0.0]
    bias.settled(data, first, bias.STILL, BIASES)
    drift = max(bias.settled(data, at, bias.QUIET) for at in reads.values())
    results = {}
    for code in codes:
        ends = [reads[code, level] for level in LEVELS]
        output = [phasor.level(data["time"], data["v(rf_out)"], CARRIER, end - RF_WINDOW, end) for end in ends]
        inner = [phasor.level(data["time"], data["v(xdut.d2s_out)"], CARRIER, end - RF_WINDOW, end) for end in ends]
        gains = [abs(output[index] - output[0]) / abs(inner[index] - inner[0]) for index in (1, 2)]
        results[code] = {"ab": phasor.ab_ratio(*output), "ab_d2s": phasor.ab_ratio(*inner),
                         "gain_change_db": abs(20 * numpy.log10(gains[1] / gains[0]))}
    biases = {name: mean(data, name, first - SAMPLE, first) for name in BIASES}
    return results, biases, drift


def main():
    reading, dc_biases, gap, dc_drift = dc_test()
    ratios, steps = {}, {}
    for code in range(16):
        difference = dctest.difference({level: reading[0, code, level] for level in LEVELS},
                                        {level: reading[2, code, level] for level in LEVELS})
        ratios[code] = dctest.ab_dc(*(difference[level] for level in LEVELS))
        steps[code] = difference
    chosen, _ = dctest.nearest_code(ratios)
    runs, rf_biases, rf_drift = rf_test(list(dict.fromkeys((UNTRIMMED, chosen, 0, 15))))
    untrimmed = steps[UNTRIMMED]
    say("trim_code", chosen)
    say("ab_trimmed", runs[chosen]["ab"])
    say("ab_untrimmed", runs[UNTRIMMED]["ab"])
    say("ab_dc_trimmed", ratios[chosen])
    say("ab_dc_untrimmed", ratios[UNTRIMMED])
    say("ab_dc_error", max(abs(ratios[code] - runs[code]["ab"]) for code in runs))
    say("ab_d2s_untrimmed", runs[UNTRIMMED]["ab_d2s"])
    for level, name in zip(LEVELS, ("zero", "mid", "full")):
        say(f"d_{name}_mv", 1e3 * untrimmed[level])
    say("dc_step_ratio", untrimmed[0.5] / untrimmed[0.25])
    say("ab_trim_error", abs(runs[chosen]["ab"] - 1))
    span = dctest.trim_span([ratios[code] for code in range(16)])
    say("trim_span_dc", span["span"])
    say("trim_span_rf", abs(runs[15]["ab"] - runs[0]["ab"]))
    say("trim_span", min(span["span"], abs(runs[15]["ab"] - runs[0]["ab"])))
    say("trim_step_max", span["largest_step"])
    say("trim_reversals", span["reversals"])
    say("driver_gain_change_db", max(run["gain_change_db"] for run in runs.values()))
    shifts = {name: abs(dc_biases[name] - rf_biases[name]) for name in BIASES}
    say("test_bias_shift_mv", 1e3 * max(shifts.values()))
    for name, shift in shifts.items():
        say("shift_" + name.removeprefix("v(xdut.").rstrip(")").replace(".", "_") + "_mv", 1e3 * shift)
    say("dc_reading_drift_mv", 1e3 * dc_drift)
    say("rf_bias_drift_of_limit", rf_drift)
    say("iq_gap_ps", 1e12 * gap)


if __name__ == "__main__":
    main()
