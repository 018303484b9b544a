import numpy
import pytest

from trilevel_tx import bias

CARRIER = 2.6e9


def record(slope, ripple=0.2, stop=40e-9, step=2e-12, nodes=bias.NODES):
    """Every node a ramp of slope volts a second under a carrier of ripple volts."""
    time = numpy.arange(0, stop, step)
    data = {"time": time}
    for index, node in enumerate(nodes):
        data[node] = 0.5 + slope * (index + 1) * time + ripple * numpy.sin(2 * numpy.pi * CARRIER * time)
    return data


def test_drift_of_a_ramp_under_a_carrier():
    data = record(2e4)
    # 20 V/us over 5 ns is 0.1 mV, and the carrier averages out over whole periods
    assert bias.drift(data["time"], data[bias.NODES[0]], 30e-9) == pytest.approx(1e-4, rel=0.02)


def test_drift_keeps_its_sign():
    data = record(-2e4)
    assert bias.drift(data["time"], data[bias.NODES[0]], 30e-9) == pytest.approx(-1e-4, rel=0.02)


def test_settled_returns_the_worst_node():
    data = record(4e3)
    # the last node ramps five times as fast as the first, to 0.1 mV in 5 ns, a fifth of its limit
    assert bias.settled(data, 30e-9, 0.5e-3) == pytest.approx(0.2, rel=0.02)


def test_settled_weighs_each_node_by_its_limit():
    data = record(4e3, nodes=bias.NODES[:2])
    # the second node moves twice as far, but has four times the room
    limits = {bias.NODES[0]: 0.1e-3, bias.NODES[1]: 0.4e-3}
    assert bias.settled(data, 30e-9, limits, bias.NODES[:2]) == pytest.approx(0.2, rel=0.02)
    with pytest.raises(bias.Unsettled, match="tap_cs"):
        bias.settled(data, 30e-9, {bias.NODES[0]: 0.01e-3, bias.NODES[1]: 1}, bias.NODES[:2])


def test_settled_in_both_orders():
    fast, slow = record(1e4, nodes=bias.NODES[:1]), record(1e3, nodes=bias.NODES[1:2])
    one = {"time": fast["time"], bias.NODES[0]: fast[bias.NODES[0]], bias.NODES[1]: slow[bias.NODES[1]]}
    other = {"time": fast["time"], bias.NODES[0]: slow[bias.NODES[1]], bias.NODES[1]: fast[bias.NODES[0]]}
    nodes = bias.NODES[:2]
    assert bias.settled(one, 30e-9, 1e-3, nodes) == pytest.approx(bias.settled(other, 30e-9, 1e-3, nodes))
    assert bias.settled(one, 30e-9, 1e-3, nodes) == pytest.approx(0.05, rel=0.02)


def test_a_moving_bias_fails():
    data = record(1e5)
    with pytest.raises(bias.Unsettled, match="tap_cs"):
        bias.settled(data, 30e-9, bias.STILL, nodes=bias.NODES[:1])


def test_a_still_bias_passes():
    assert bias.settled(record(0.0), 30e-9, bias.STILL) == pytest.approx(0, abs=1e-7)


def test_a_missing_node_fails():
    data = record(0.0, nodes=bias.NODES[:2])
    with pytest.raises(KeyError):
        bias.settled(data, 30e-9, bias.QUIET)


def test_a_reading_before_the_span_fails():
    data = record(0.0)
    with pytest.raises(ValueError):
        bias.settled(data, 4e-9, bias.QUIET)
    with pytest.raises(ValueError):
        bias.settled(data, 50e-9, bias.QUIET)
