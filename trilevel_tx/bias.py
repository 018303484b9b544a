import numpy

CARRIER = 2.6e9

# the slow bias nodes of the rf path, which every rf-mode reading waits for
NODES = ["v(xdut.tap_cs)", "v(xdut.tap_cd)", "v(xdut.lift_bias)", "v(xdut.xd2s.gate_cd)", "v(xdut.xdriver.bias_out)"]

# Average each node over five carrier periods, so the carrier on gate_cd reads as its mean, and compare it with the
# same average 5 ns earlier.
AVERAGE = 5 / CARRIER
SPAN = 5e-9

# A bias compared between rf mode and the DC test must stand within 0.1 mV, a tenth of test_bias_shift's limit. A level
# read for A/B may wait for 0.5 mV: a trim step moves tap_cs about 6 mV and A/B under 0.005, so 0.5 mV moves A/B
# under 0.0005.
STILL = 0.1e-3
QUIET = 0.5e-3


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
    """The largest drift of the bias nodes over the span before at, in volts; Unsettled if it exceeds limit."""
    missing = [node for node in nodes if node not in data]
    if missing:
        raise KeyError(f"the record has no {', '.join(missing)}")
    drifts = {node: drift(data["time"], data[node], at) for node in nodes}
    node, worst = max(drifts.items(), key=lambda item: abs(item[1]))
    if abs(worst) > limit:
        raise Unsettled(f"{node} moved {1e3 * worst:.3f} mV in the {1e9 * SPAN:g} ns before {1e9 * at:g} ns, "
                        f"more than {1e3 * limit:g} mV")
    return abs(worst)
