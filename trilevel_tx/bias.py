import numpy

CARRIER = 2.6e9

# the slow bias nodes of the rf path, which every rf-mode reading waits for
NODES = ["v(xdut.tap_cs)", "v(xdut.tap_cd)", "v(xdut.lift_bias)", "v(xdut.xd2s.gate_cd)", "v(xdut.xdriver.bias_out)"]

# Average each node over five carrier periods, so the carrier on gate_cd reads as its mean, and compare it with the
# same average 5 ns earlier.
AVERAGE = 5 / CARRIER
SPAN = 5e-9

# A bias compared between rf mode and the DC test must stand within 0.1 mV, a tenth of test_bias_shift's limit.
STILL = 0.1e-3

# A level read for A/B waits until tap_cs, lift_bias and bias_out move under 0.5 mV in 5 ns: a trim step moves tap_cs
# about 6 mV and A/B under 0.005, so 0.5 mV moves it under 0.0005. The CD side reaches the carrier only through the
# D2S output's DC, and after a level step gate_cd creeps for tens of ns (the divider's own pole, about 9 ns at
# ss_cold), so it and tap_cd may still move 3 and 1 mV: with 36 ns holds in place of 12 the settling bench's A/B moved
# under 0.001 at tt, ss_cold and ss_hot.
QUIET = {"v(xdut.tap_cs)": 0.5e-3, "v(xdut.tap_cd)": 1e-3, "v(xdut.lift_bias)": 0.5e-3, "v(xdut.xd2s.gate_cd)": 3e-3,
         "v(xdut.xdriver.bias_out)": 0.5e-3}

# A level that only scales a ratio in dB (leakage's full level) may wait for five times that: with 12 ns holds the
# settling bench's full level read 0.25% above its value 36 ns in at ss_cold, and 1% is 0.09 dB.
REFERENCE = {node: 5 * limit for node, limit in QUIET.items()}


class Unsettled(ValueError):
    """A bias was still moving when a figure was read."""


def mean(time, value, stop, length=AVERAGE):
    window = (time > stop - length) & (time <= stop)
    if numpy.count_nonzero(window) < 2:
        raise ValueError(f"no samples in the {length:g} s before {stop:g} s")
    return float(numpy.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def drift(time, value, at, span=SPAN):
    """How far the node's average moved over the span that ends at time at, in volts."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape:
        raise ValueError("time and value must be of equal length")
    if at - span - AVERAGE < time[0] or at > time[-1]:
        raise ValueError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold {span:g} s before {at:g} s")
    return mean(time, value, at) - mean(time, value, at - span)


def settled(data, at, limit, nodes=NODES):
    """The largest drift of the bias nodes over the span before at as a fraction of each node's limit (a number of
    volts for every node, or a dict by node); Unsettled if any node moved more than its limit."""
    missing = [node for node in nodes if node not in data]
    if missing:
        raise KeyError(f"the record has no {', '.join(missing)}")
    limits = limit if isinstance(limit, dict) else dict.fromkeys(nodes, limit)
    drifts = {node: drift(data["time"], data[node], at) for node in nodes}
    node = max(drifts, key=lambda name: abs(drifts[name]) / limits[name])
    if abs(drifts[node]) > limits[node]:
        raise Unsettled(f"{node} moved {1e3 * drifts[node]:.3f} mV in the {1e9 * SPAN:g} ns before {1e9 * at:g} ns, "
                        f"more than {1e3 * limits[node]:g} mV")
    return abs(drifts[node]) / limits[node]
