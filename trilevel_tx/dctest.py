def ab_dc(zero, middle, full):
    """A/B from the DC test: D(e) = V(test_out, quadrant 0, e) - V(test_out, quadrant 2, e) at e = 0, 0.25, 0.5 V."""
    below = middle - zero
    if below == 0:
        raise ValueError("D(0.25) equals D(0), so A/B_dc has no value")
    return (full - middle) / below


def difference(quadrant0, quadrant2):
    """D(e) for each level, from test_out in quadrant 0 and in quadrant 2."""
    if set(quadrant0) != set(quadrant2):
        raise ValueError("the two quadrants were measured at different levels")
    return {level: quadrant0[level] - quadrant2[level] for level in quadrant0}


def nearest_code(ratios):
    """The trim code whose A/B_dc lies nearest 1, and that ratio. Ties go to the lower code."""
    if not ratios:
        raise ValueError("no trim code was measured")
    code = min(sorted(ratios), key=lambda key: abs(ratios[key] - 1))
    return code, ratios[code]


def trim_span(ratios):
    """Span of A/B over the codes in order (last less first, as a size), its largest step between neighbouring codes,
    and the number of steps against the direction from the first code to the last."""
    if len(ratios) < 2:
        raise ValueError("a span needs two codes or more")
    steps = [after - before for before, after in zip(ratios, ratios[1:])]
    direction = 1 if ratios[-1] >= ratios[0] else -1
    return {"span": abs(ratios[-1] - ratios[0]), "largest_step": max(abs(step) for step in steps),
            "reversals": sum(1 for step in steps if step * direction < 0)}
