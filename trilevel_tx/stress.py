import numpy


def largest_device_voltage(devices):
    """Largest |Vds| and |Vgd| over a record, in volts, of devices given as (drain, gate, source) arrays."""
    if not devices:
        raise ValueError("no device given")
    worst = 0.0
    for drain, gate, source in devices:
        drain, gate, source = (numpy.asarray(node, float) for node in (drain, gate, source))
        if not (drain.shape == gate.shape == source.shape) or drain.size == 0:
            raise ValueError("each device's drain, gate and source must be records of equal length")
        worst = max(worst, numpy.abs(drain - source).max(), numpy.abs(gate - drain).max())
    return float(worst)
