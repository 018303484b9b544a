import pathlib

import gdstk

DIFFUSION = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
LOCAL = (67, 20)
MCON = (67, 44)
METAL = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}
VIA = {1: (68, 44), 2: (69, 44), 3: (70, 44)}
MIM = (89, 44)
NPLUS = (93, 44)
PPLUS = (94, 20)
HIGH_RESISTANCE = (86, 20)

PITCH = 0.6
FINGER = 5.0
TRACK = 0.8
SPINE = 1.2


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Centred square cuts filling a box."""
    columns = int((abs(x2 - x1) - size) / (size + space) + 1e-6) + 1
    rows = int((abs(y2 - y1) - size) / (size + space) + 1e-6) + 1
    left = (x1 + x2) / 2 - (columns * (size + space) - space) / 2
    bottom = (y1 + y2) / 2 - (rows * (size + space) - space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[metal][0], texttype=5))


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with pads."""
    for level in range(low, high + 1):
        half = 0.2 if level < 3 else 0.3
        rect(cell, METAL[level], x - half, y - half, x + half, y + half)
        if level < high:
            size = 0.15 if level == 1 else 0.2
            rect(cell, VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def transistor_row(cell, x0, bottom, direction, drains, gates, drain_tracks, gate_tracks):
    """One diffusion strip of nfet fingers. Source and drain wires leave on the side that direction points to,
    gates on the other; a gate net of None is a dummy tied to its outer column."""
    count = len(gates)
    top = bottom + FINGER
    outer, inner = (top, bottom) if direction > 0 else (bottom, top)
    away = -direction
    column = [x0 + j * PITCH for j in range(count + 1)]
    centre = [x0 + (i + 0.5) * PITCH for i in range(count)]

    rect(cell, DIFFUSION, x0 - 0.225, bottom, column[-1] + 0.225, top)
    rect(cell, NPLUS, x0 - 0.35, bottom - 0.125, column[-1] + 0.35, top + 0.125)
    pad = inner + away * 0.285
    rect(cell, NPC, centre[0] - 0.185, inner + away * 0.1, centre[-1] + 0.185, inner + away * 0.47)

    for i, net in enumerate(gates):
        x = centre[i]
        rect(cell, POLY, x - 0.075, outer + direction * 0.13, x + 0.075, inner + away * 0.45)
        rect(cell, POLY, x - 0.135, inner + away * 0.12, x + 0.135, inner + away * 0.45)
        rect(cell, LICON, x - 0.085, pad - 0.085, x + 0.085, pad + 0.085)
        rect(cell, LOCAL, x - 0.135, inner + away * 0.12, x + 0.135, inner + away * 0.45)
        if net is None:
            # tie the dummy's gate to its outer column, so all its terminals share one net
            tied = column[0] if i == 0 else column[-1]
            rect(cell, LOCAL, tied - 0.085, outer, tied + 0.085, inner + away * 0.45)
            rect(cell, LOCAL, tied, inner + away * 0.12, x, inner + away * 0.45)
            continue
        rect(cell, MCON, x - 0.085, pad - 0.085, x + 0.085, pad + 0.085)
        track = gate_tracks[net]
        rect(cell, METAL[1], x - 0.13, inner + away * 0.14, x + 0.13, track + away * 0.2)
        rect(cell, VIA[1], x - 0.075, track - 0.075, x + 0.075, track + 0.075)

    for j, net in enumerate(drains):
        x = column[j]
        cuts(cell, LICON, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06, 0.17, 0.17)
        rect(cell, LOCAL, x - 0.085, inner - away * 0.1, x + 0.085, outer)
        cuts(cell, MCON, x - 0.085, bottom + 0.1, x + 0.085, top - 0.1, 0.17, 0.19)
        track = drain_tracks[net]
        rect(cell, METAL[1], x - 0.13, inner - away * 0.1, x + 0.13, track + direction * 0.2)
        rect(cell, VIA[1], x - 0.075, track - 0.075, x + 0.075, track + 0.075)


def tap_strip(cell, left, right, y, reach):
    """A substrate tap along a gate channel, joined in local interconnect to a metal-3 spine at x = reach."""
    rect(cell, TAP, left, y - 0.25, right, y + 0.25)
    rect(cell, PPLUS, left - 0.125, y - 0.375, right + 0.125, y + 0.375)
    cuts(cell, LICON, left + 0.08, y - 0.085, right - 0.08, y + 0.085, 0.17, 0.17)
    rect(cell, LOCAL, min(left, reach), y - 0.085, max(right, reach), y + 0.085)
    rect(cell, LOCAL, reach - 0.2, y - 0.2, reach + 0.2, y + 0.2)
    rect(cell, MCON, reach - 0.085, y - 0.085, reach + 0.085, y + 0.085)
    stack(cell, reach, y, 1, 3)


def resistor(cell, x, bottom, width, length):
    """A res_high_po drawn as the kit's own generator draws it: 2.08 um heads with 2 um contacts, body along y."""
    head = 2.08
    top = bottom + length + 2 * head
    half = width / 2
    rect(cell, POLY, x - half, bottom, x + half, top)
    rect(cell, HIGH_RESISTANCE, x - half - 0.2, bottom - 0.2, x + half + 0.2, top + 0.2)
    rect(cell, PPLUS, x - half - 0.11, bottom - 0.11, x + half + 0.11, top + 0.11)
    rect(cell, NPC, x - half - 0.095, bottom - 0.095, x + half + 0.095, top + 0.095)
    rect(cell, POLY_RESISTOR, x - half, bottom + head, x + half, top - head)
    for end, sign in ((bottom, 1), (top, -1)):
        inside = end + sign * head
        columns = int((width - 0.39) / 0.71 + 1e-6) + 1
        for k in range(columns):
            offset = (k - (columns - 1) / 2) * 0.71
            rect(cell, LICON, x + offset - 0.095, inside - sign * 2.0, x + offset + 0.095, inside)
        rect(cell, LOCAL, x - half, inside + sign * 0.08, x + half, end)
        cuts(cell, MCON, x - half + 0.05, inside - sign * 0.01, x + half - 0.05, end + sign * 0.1, 0.17, 0.19)
        rect(cell, METAL[1], x - half + 0.05, inside + sign * 0.055, x + half - 0.05, end + sign * 0.03)
    return top


def capacitor(cell, x, y, width, length):
    """A cap_mim_m3_1 top plate on metal 4; the caller draws the metal-3 bottom plate around it."""
    rect(cell, MIM, x, y, x + width, y + length)
    rect(cell, METAL[4], x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    cuts(cell, VIA[3], x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, 0.2)


def spine(cell, x, y1, y2, tracks):
    rect(cell, METAL[3], x - 0.3, min(y1, y2) - 0.3, x + 0.3, max(y1, y2) + 0.3)
    for y in tracks:
        rect(cell, VIA[2], x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def track(cell, x1, x2, y):
    rect(cell, METAL[2], x1, y - 0.2, x2, y + 0.2)


def phase_modulator():
    cell = gdstk.Cell("phase_modulator")
    branches = {
        "p": [("ph_qn", "ph_ip", "bb_i_p", "mid1"), ("ph_ip", "ph_qp", "bb_q_n", "mid2"),
              ("ph_qp", "ph_in", "bb_i_n", "mid3"), ("ph_in", "ph_qn", "bb_q_p", "mid4")],
        "n": [("ph_qn", "ph_ip", "bb_i_n", "mid5"), ("ph_ip", "ph_qp", "bb_q_p", "mid6"),
              ("ph_qp", "ph_in", "bb_i_p", "mid7"), ("ph_in", "ph_qn", "bb_q_n", "mid8")],
    }
    phases = ["ph_ip", "ph_qp", "ph_in", "ph_qn"]
    order = [0, 1, 2, 3, 3, 2, 1, 0]  # common centroid: each branch has one half on each side of the centre
    x0 = 0.0
    right = x0 + 34 * PITCH
    left_spines = {"bb_i_p": x0 - SPINE, "bb_i_n": x0 - 2 * SPINE}
    right_spines = {"bb_q_p": right + SPINE, "bb_q_n": right + 2 * SPINE}
    ground = right + 3 * SPINE
    phase_tracks = {net: 1.0 + k * TRACK for k, net in enumerate(phases)}
    channel = 1.0 + 3 * TRACK + 1.0
    for net, y in phase_tracks.items():
        track(cell, x0 - 0.2, right + 0.2, y)
        label(cell, net, 2, x0, y)
    tap_strip(cell, x0, right, channel / 2, ground)

    spine_tracks = {net: [] for net in [*left_spines, *right_spines]}
    plates = []
    for side, direction in (("p", 1), ("n", -1)):
        first = "first_" + side
        inner = channel if direction > 0 else 0.0
        bottom = inner if direction > 0 else inner - FINGER
        outer = inner + direction * FINGER
        drains, gates = [first], [None]
        for half in order:
            a, b, baseband, mid = branches[side][half]
            drains += [first, mid, baseband, mid]
            gates += [b, a, a, b]
        drains += [first, first]
        gates += [None]
        nets = [*(branch[3] for branch in branches[side]), *(branch[2] for branch in branches[side]), first]
        drain_tracks = {net: outer + direction * (1.0 + k * TRACK) for k, net in enumerate(nets)}
        transistor_row(cell, x0, bottom, direction, drains, gates, drain_tracks, phase_tracks)
        for net, y in drain_tracks.items():
            start = left_spines.get(net, x0) - 0.3 if net in left_spines else x0 - 0.2
            end = right_spines[net] + 0.3 if net in right_spines else right + 0.2
            track(cell, start, end, y)
            if net in spine_tracks:
                spine_tracks[net].append(y)

        # ladder: first -> c1, r2 -> second -> c2, r3 -> output -> c3
        edge = drain_tracks[first] + direction * 0.2
        land = edge + direction * 1.0
        base = edge + direction * 2.6
        plate = base + direction * 0.2
        capacitors = {"c1": (x0 - 0.4, 10), "c2": (x0 + 14.1, 8), "c3": (x0 + 26.1, 5)}
        landings = {"c1": x0 + 9.1, "c2": x0 + 14.6, "c3": x0 + 26.6}
        for name, (x, size) in capacitors.items():
            capacitor(cell, x, plate if direction > 0 else plate - size, size, size)
            lead = landings[name]
            rect(cell, METAL[4], lead - 0.3, land, lead + 0.3, plate + direction * 0.5)
            stack(cell, lead, land, 1, 4)
        far = plate + direction * 10.2
        rect(cell, METAL[3], x0 - 0.6, base, x0 + 31.3, far)
        plates.append(far)
        rect(cell, VIA[1], landings["c1"] - 0.075, drain_tracks[first] - 0.075,
             landings["c1"] + 0.075, drain_tracks[first] + 0.075)
        rect(cell, METAL[1], landings["c1"] - 0.2, drain_tracks[first] - direction * 0.2, landings["c1"] + 0.2, land)

        for x_resistor, start, stop in ((x0 + 11.1, landings["c1"], landings["c2"]),
                                        (x0 + 23.1, landings["c2"], landings["c3"])):
            low = base if direction > 0 else base - 5.36
            high = resistor(cell, x_resistor, low, 1.41, 1.2)
            near, distant = (low, high) if direction > 0 else (high, low)
            runner = x_resistor + 1.3
            rect(cell, METAL[1], start - 0.2, land - 0.2, x_resistor + 0.13, land + 0.2)
            rect(cell, METAL[1], x_resistor - 0.13, land, x_resistor + 0.13, near + direction * 0.5)
            rect(cell, METAL[1], x_resistor, distant - direction * 0.5, runner + 0.13, distant - direction * 1.0)
            rect(cell, METAL[1], runner - 0.13, distant - direction * 0.5, runner + 0.13, land)
            rect(cell, METAL[1], runner - 0.13, land - 0.2, stop + 0.2, land + 0.2)
        label(cell, "pm_" + side, 2, landings["c3"], land)

    for net, x in {**left_spines, **right_spines}.items():
        spine(cell, x, min(spine_tracks[net]), max(spine_tracks[net]), spine_tracks[net])
        label(cell, net, 3, x, phase_tracks["ph_ip"])
    rect(cell, METAL[3], ground - 0.3, plates[1], ground + 0.3, plates[0])
    label(cell, "vss", 3, ground, channel / 2)
    return cell


def upmixer(fingers=28):
    # a multiple of four, so every row holds the same share of each switch
    cell = gdstk.Cell("upmixer")
    pattern = ["up_p", "env", "up_n", "dummy"]
    x0 = 0.0
    right = x0 + (fingers + 2) * PITCH
    left_spines = {"env": x0 - SPINE, "up_p": x0 - 2 * SPINE, "lo_p": x0 - 3 * SPINE}
    right_spines = {"dummy": right + SPINE, "up_n": right + 2 * SPINE, "lo_n": right + 3 * SPINE}
    ground = x0 - 4 * SPINE
    spine_tracks = {net: [] for net in [*left_spines, *right_spines]}
    taps = []

    # two pairs of rows, the lower pair mirrored left to right, so each switch's centroid is the array's centre
    for pair, mirrored in enumerate((True, False)):
        base = pair * 20.6
        drains, gates = ["up_p"], [None]
        for j in range(fingers + 1):
            drains.append(pattern[(fingers - j) % 4 if mirrored else j % 4])
        for i in range(fingers):
            gates.append("lo_p" if ((fingers - 1 - i) if mirrored else i) % 2 == 0 else "lo_n")
        drains.append("up_p")
        gates.append(None)
        # swap the outputs' and the LO tracks between sets, so each output sees the same wiring coupling
        lower = {net: base + 2.6 - k * TRACK for k, net in enumerate(["up_p", "env", "up_n", "dummy"])}
        upper = {net: base + 17.4 + k * TRACK for k, net in enumerate(["up_n", "env", "up_p", "dummy"])}
        gate_tracks = dict(zip(["lo_p", "lo_n"][::1 - 2 * pair], [base + 9.6, base + 10.4]))
        transistor_row(cell, x0, base + 3.6, -1, drains, gates, lower, gate_tracks)
        transistor_row(cell, x0, base + 11.4, 1, drains, gates, upper, gate_tracks)
        for tracks in (lower, upper, gate_tracks):
            for net, y in tracks.items():
                start = left_spines[net] - 0.3 if net in left_spines else x0 - 0.2
                end = right_spines[net] + 0.3 if net in right_spines else right + 0.2
                track(cell, start, end, y)
                spine_tracks[net].append(y)
        taps.append(base + 10.0)
        tap_strip(cell, x0, right, base + 10.0, ground)

    # 50 ohm dummy load: four res_high_po in parallel below the array
    bottom = -8.0
    for k in range(4):
        top = resistor(cell, x0 + 4.0 + k * 7.2, bottom, 5.73, 2.24)
    # reach the last resistor's head, which lies past the right spines of a narrow array
    rect(cell, METAL[1], x0 + 1.0, top - 0.3, max(right_spines["dummy"], x0 + 28.5), top + 0.3)
    stack(cell, right_spines["dummy"], top, 1, 3)
    spine_tracks["dummy"].append(top)
    rect(cell, METAL[1], ground, bottom - 0.3, x0 + 27.0, bottom + 0.3)
    stack(cell, ground, bottom, 1, 3)
    taps.append(bottom)

    for net, x in {**left_spines, **right_spines}.items():
        spine(cell, x, min(spine_tracks[net]), max(spine_tracks[net]), [y for y in spine_tracks[net] if y != top])
        label(cell, net, 3, x, spine_tracks[net][0])
    spine(cell, ground, min(taps), max(taps), [])
    label(cell, "vssa", 3, ground, taps[0])
    return cell


folder = pathlib.Path("build/gds")
folder.mkdir(parents=True, exist_ok=True)
for draw in (phase_modulator, upmixer):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw())
    library.write_gds(folder / f"{draw.__name__}.gds")
