import os
from pathlib import Path

import numpy

from . import phasor, waveform
from .deck import carrier_run, preamble, simulate
from .post import CARRIER

# phase steps
# Hold each phase 3 ns: at ss_hot the limiter's output was still moving 1.2 ns after a move, and with 1.8 ns holds
# the sampled phases scattered by 2 degrees and the model read -35 dBc where the chain read -45.
PHASE_STEPS = 16
PHASE_START = 6e-9
PHASE_HOLD = 3e-9
PHASE_TRANSITION = 0.6e-9
PHASE_WINDOW = 4 / CARRIER

# envelope levels at a fixed phase
LEVEL_PHASE = 0.3
LEVEL_START = 8e-9
LEVEL_HOLD = 3e-9
LEVEL_SEQUENCE = (0.0, 0.25, 0.5, 0.0)
LEVEL_WINDOW = 3 / CARRIER
ENVELOPE_EDGE = 100e-12


def code_8():
    return ["vtrim3 trim3 0 {vdda}", "vtrim2 trim2 0 0", "vtrim1 trim1 0 0", "vtrim0 trim0 0 0", "vtest test_en 0 0"]


def stepped_baseband(phases, start, hold, transition=PHASE_TRANSITION, points=12):
    """The four baseband pins from 50 ohm, 0.5 V peak differential at 0.3 V, holding each phase in turn. The phase
    moves to the next one along the circle on a raised cosine, so the step rings neither the ladder nor the limiter."""
    times, angles = [0.0], [phases[0]]
    for index in range(1, len(phases)):
        begin = start + index * hold - transition
        fraction = (1 - numpy.cos(numpy.pi * numpy.arange(points + 1) / points)) / 2
        times += list(begin + transition * numpy.arange(points + 1) / points)
        angles += list(phases[index - 1] + fraction * (phases[index] - phases[index - 1]))
    times, angles = numpy.array(times), numpy.array(angles)
    waves = {"i_p": 0.3 + 0.25 * numpy.cos(angles), "i_n": 0.3 - 0.25 * numpy.cos(angles),
             "q_p": 0.3 + 0.25 * numpy.sin(angles), "q_n": 0.3 - 0.25 * numpy.sin(angles)}
    lines = []
    for pin, wave in waves.items():
        text = " ".join(f"{time:.6g} {value:.6g}" for time, value in zip(times, wave))
        lines += [f"vbb_{pin} bb_{pin}_source 0 pwl({text})", f"rbb_{pin} bb_{pin}_source bb_{pin} 50"]
    return lines


def phase_edges():
    """Baseband phases over all four quadrants, and the time at which each one's hold ends. Phase k starts at
    start + k hold, and the first one is held from time zero."""
    steps = numpy.arange(PHASE_STEPS)
    return 2 * numpy.pi * steps / PHASE_STEPS, PHASE_START + (steps + 1) * PHASE_HOLD


def phase_transfer(name="phase"):
    """psi(phi) at the upmixer's gates (lo_p - lo_n) at full envelope, each phase held in turn in one transient, and
    the phase-to-output delay at rf_out. The limiter's output settles within a few carrier periods of a phase step,
    while rf_out rings with the driver's gate tank for about 3 ns, so psi is taken where it is settled."""
    phases, ends = phase_edges()
    stop = ends[-1]
    lines = preamble("trilevel_tx block run: carrier phase transfer, baseband phase stepped at full envelope", "held")
    lines += [f'.include "{Path.cwd()}/benches/lo.spice"', *stepped_baseband(phases, PHASE_START, PHASE_HOLD),
              "venv env_source 0 0.5", *code_8(),
              ".control", "set num_threads=1", "save v(rf_out) v(xdut.lo_p) v(xdut.lo_n)",
              carrier_run(stop), "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(rf_out) v(xdut.lo_p) v(xdut.lo_n)", ".endc"]
    data = waveform.read(simulate(name, lines), ["time", "v(rf_out)", "v(xdut.lo_p)", "v(xdut.lo_n)"])
    time, drive, output = data["time"], data["v(xdut.lo_p)"] - data["v(xdut.lo_n)"], data["v(rf_out)"]
    psi = numpy.array([phasor.level(time, drive, CARRIER, end - PHASE_WINDOW, end) for end in ends])
    settled = numpy.array([phasor.level(time, output, CARRIER, end - PHASE_WINDOW, end) for end in ends])
    return phases, psi, phase_delay(time, output, phases, settled)


def phase_delay(time, value, phases, psi):
    """Mean time from the middle of each baseband phase move until the output's phase has made half of its step."""
    delays = []
    for index in range(1, len(phases)):
        edge = PHASE_START + index * PHASE_HOLD - PHASE_TRANSITION / 2
        centres = numpy.arange(edge - PHASE_TRANSITION / 2, edge + PHASE_HOLD - 0.5 / CARRIER, 2e-12)
        trace = phasor.demodulate(time, value, CARRIER, centres)
        before, after = numpy.angle(psi[index - 1]), numpy.angle(psi[index])
        step = numpy.angle(numpy.exp(1j * (after - before)))
        moved = numpy.angle(trace * numpy.exp(-1j * before))
        crossed = numpy.nonzero(moved * numpy.sign(step) >= abs(step) / 2)[0]
        if not len(crossed):
            raise ValueError(f"the output phase never made half of the step at {edge:g} s")
        delays.append(centres[crossed[0]] - edge)
    return float(numpy.mean(delays))


def envelope_steps(name="levels"):
    """P(0), P(mid) and P(full) at rf_out at a fixed phase, the envelope path's normalised step response and the
    envelope-to-output delay, from env held at each level in turn in one transient."""
    edges = LEVEL_START + LEVEL_HOLD * numpy.arange(len(LEVEL_SEQUENCE) - 1)
    points = [(0.0, LEVEL_SEQUENCE[0])]
    for edge, (before, after) in zip(edges, zip(LEVEL_SEQUENCE, LEVEL_SEQUENCE[1:])):
        points += [(edge - ENVELOPE_EDGE / 2, before), (edge + ENVELOPE_EDGE / 2, after)]
    stop = edges[-1] + LEVEL_HOLD
    lines = preamble("trilevel_tx block run: envelope levels and steps at a fixed phase", "held")
    lines += [f".param rate = 0 phase = {LEVEL_PHASE}", f'.include "{Path.cwd()}/benches/baseband.spice"',
              f'.include "{Path.cwd()}/benches/lo.spice"',
              "venv env_source 0 pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")", *code_8(),
              ".control", "set num_threads=1", "save v(rf_out)", carrier_run(stop + 0.2e-9),
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(rf_out)", ".endc"]
    data = waveform.read(simulate(name, lines), ["time", "v(rf_out)"])
    time, value = data["time"], data["v(rf_out)"]
    held = {}
    for level, end in zip(LEVEL_SEQUENCE, numpy.append(edges, stop)):
        held.setdefault(level, phasor.level(time, value, CARRIER, end - LEVEL_WINDOW, end))
    offsets = numpy.arange(-0.5e-9, LEVEL_HOLD - 0.5 / CARRIER, 5e-12)
    responses = []
    for edge, (before, after) in zip(edges, zip(LEVEL_SEQUENCE, LEVEL_SEQUENCE[1:])):
        trace = phasor.demodulate(time, value, CARRIER, edge + offsets)
        responses.append(numpy.real((trace - held[before]) / (held[after] - held[before])))
    response = numpy.mean(responses, axis=0)
    crossed = numpy.nonzero(response >= 0.5)[0]
    if not len(crossed):
        raise ValueError("the envelope steps never reach half of their size")
    levels = {"zero": held[0.0], "mid": held[0.25], "full": held[0.5]}
    return levels, offsets, response, float(offsets[crossed[0]])


def output_noise(name="noise"):
    """Output noise density at the carrier from .noise of the D2S and driver at the full-level common mode. The
    modulator, limiter and quad are clocked, and ngspice has no periodic noise analysis, so they are left out and
    the figure is an estimate."""
    lines = ["trilevel_tx block run: d2s and driver output noise at the carrier",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{Path.cwd()}/benches/supplies.spice"', ".option sparse", "vground vssa 0 0",
             "xdecouple vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20",
             "* the quad's outputs at the full-level common mode, from its 60 ohm a side",
             "vquad_p quad_p 0 dc 0.25 ac 1", "vquad_n quad_n 0 dc 0.25", "rquad_p quad_p up_p 60", "rquad_n quad_n up_n 60",
             *code_8(), "xbias trim3 trim2 trim1 trim0 tap_cs tap_cd lift_bias vdda vssa trim_bias",
             "xd2s up_p up_n tap_cs tap_cd lift_bias d2s_out vdda vssa d2s",
             "xtap d2s_out test_out test_en vdda vssa test_tap", "xdriver d2s_out rf_out vdda vssa driver",
             "rload rf_out 0 50", "cpad rf_out 0 0.2p",
             ".control", "set num_threads=1", f"noise v(rf_out) vquad_p lin 3 {CARRIER - 10e6:g} {CARRIER + 10e6:g}",
             "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt onoise_spectrum", ".endc"]
    data = waveform.read(simulate(name, lines), ["frequency", "onoise_spectrum"])
    return float(numpy.mean(data["onoise_spectrum"] ** 2))
