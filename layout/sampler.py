# StrongARM sampler layout

import sys

from common import Drawing

drawing = Drawing("sampler")
X = 7.5
PITCH_SHORT = 0.13 + 0.38
PITCH_LONG = 0.26 + 0.38


def at(side, offset):
    return X + side * offset


def place(kind, left_stripe, y, w, l, ng):
    return drawing.mos(kind, left_stripe - 0.15, y, w, l, ng)


def leftmost(side, first_offset, count):
    """Left stripe of a device whose stripes run outward from first_offset."""
    return min(at(side, first_offset + index * PITCH_SHORT) for index in range(count))


# Row heights
RAIL = 0.78
Y_TAIL = 1.38
Y_TAIL_BUS = 4.275
Y_PAIR = 5.1
Y_XP_TRACK = 7.6
Y_XN_TRACK = 8.2
Y_SIDE_TAP = 7.0
Y_BUFFER_N = 8.38
Y_LATCH_N = 9.0
Y_XN_BAR = 9.25
Y_XN_JOG = 9.8
Y_TO_BUFFER = 10.85
Y_LATCHP_CROSS = 11.4
Y_CLOCK = 11.7
Y_LATCHN_CROSS = 12.0
Y_PMOS = 12.4
Y_VDD = 14.5
CORE_EDGE = 7.3

# Place the tail device, drains up to the tail bus
tail = place("nmos", X - 3 * PITCH_SHORT, Y_TAIL, 12.0, 0.13, 6)
for index in (0, 2, 4, 6):
    left, right = tail.stripes[index]
    drawing.box("metal1", left, RAIL - 0.01, right, tail.bottom + 0.2)
y_tail_mid = (tail.bottom + tail.top) / 2
for index in (1, 3, 5):
    x = drawing.stripe_via(tail, index, y_tail_mid)
    drawing.box("metal2", x - 0.1, y_tail_mid, x + 0.1, Y_TAIL_BUS)
y_clock_bar = drawing.gate_strap(tail, "top")
drawing.label("metal1", "ck", X - 1.0, y_clock_bar)
drawing.box("metal2", X - 3.3, Y_TAIL_BUS - 0.125, X + 3.3, Y_TAIL_BUS + 0.125)

# Place the input pair as AABBBBAA with a dummy at each end
# Fingers 1, 2, 7 and 8 take vref and fingers 3 to 6 take din, so both have one centroid.
pair = [drawing.mos("nmos", X + (finger - 5) * PITCH_LONG - 0.15, Y_PAIR, 1.5, 0.26, 1)
        for finger in range(10)]
stripe_x = [X + (index - 5) * PITCH_LONG for index in range(11)]
gate_x = [x + 0.32 for x in stripe_x[:10]]
y_pair_top = pair[0].top
for index in (0, 1, 3, 5, 7, 9, 10):
    x = stripe_x[index]
    drawing.via1(x, Y_PAIR + 0.3, horizontal=False)
    drawing.box("metal2", x - 0.1, Y_TAIL_BUS, x + 0.1, Y_PAIR + 0.3)

# Strap the reference gates below the pair
y_vref = Y_PAIR - 0.36
for finger in (1, 2, 7, 8):
    drawing.box("gatpoly", gate_x[finger] - 0.13, y_vref, gate_x[finger] + 0.13, Y_PAIR)
for first, last in ((1, 2), (7, 8)):
    drawing.box("gatpoly", gate_x[first] - 0.15, y_vref - 0.15, gate_x[last] + 0.15, y_vref + 0.15)
    for finger in (first, last):
        x = gate_x[finger]
        drawing.box("cont", x - 0.08, y_vref - 0.08, x + 0.08, y_vref + 0.08)
X_ISLAND = X + 15.6
X_RESISTOR = X + 17.0
drawing.box("metal1", gate_x[1] - 0.15, y_vref - 0.13, X_RESISTOR + 5.83, y_vref + 0.13)

# Strap the data gates above the pair
y_din = y_pair_top + 0.36
for finger in range(3, 7):
    drawing.box("gatpoly", gate_x[finger] - 0.13, y_pair_top, gate_x[finger] + 0.13, y_din)
drawing.box("gatpoly", gate_x[3] - 0.15, y_din - 0.15, gate_x[6] + 0.15, y_din + 0.15)
for finger in range(3, 7):
    x = gate_x[finger]
    drawing.box("cont", x - 0.08, y_din - 0.08, x + 0.08, y_din + 0.08)
drawing.box("metal1", gate_x[3] - 0.13, y_din - 0.13, gate_x[6] + 0.13, y_din + 0.13)
drawing.label("metal1", "din", X, y_din)

# Tie the dummies' gates to the tail
for side, finger, stripe in ((-1, 0, 0), (1, 9, 10)):
    x_gate = gate_x[finger]
    x_pad = at(side, 3.0)
    drawing.box("gatpoly", x_gate - 0.13, y_pair_top, x_gate + 0.13, y_din)
    drawing.box("gatpoly", x_pad - 0.15, y_din - 0.15, x_pad + 0.15, y_din + 0.15)
    drawing.box("cont", x_pad - 0.08, y_din - 0.08, x_pad + 0.08, y_din + 0.08)
    x_stripe = stripe_x[stripe]
    drawing.box("metal1", min(x_pad, x_stripe) - 0.15, y_din - 0.15, max(x_pad, x_stripe) + 0.15, y_din + 0.15)
    drawing.box("metal1", x_stripe - 0.08, y_pair_top - 0.1, x_stripe + 0.08, y_din)

# Take the pair drains to equal Metal3 tracks
y_drain = y_pair_top - 0.3
for index, y_track in ((2, Y_XP_TRACK), (8, Y_XP_TRACK), (4, Y_XN_TRACK), (6, Y_XN_TRACK)):
    x = stripe_x[index]
    drawing.via1(x, y_drain, horizontal=False)
    drawing.box("metal2", x - 0.1, y_drain, x + 0.1, Y_XN_TRACK + 0.145)
    drawing.via2(x, y_track)
drawing.box("metal3", at(-1, 1.92) - 0.145, Y_XP_TRACK - 0.15, at(1, 2.56) + 0.15, Y_XP_TRACK + 0.15)
drawing.box("metal3", at(-1, 2.56) - 0.15, Y_XN_TRACK - 0.15, at(1, 1.92) + 0.145, Y_XN_TRACK + 0.15)

# Place the latch nmos, mirrored, on the pair drains
for side in (-1, 1):
    device = place("nmos", X + (-2.56 if side < 0 else 1.28), Y_LATCH_N, 3.0, 0.26, 2)
    y_track = Y_XN_TRACK if side < 0 else Y_XP_TRACK
    x_outer = at(side, 2.56)
    x_inner = at(side, 1.28)
    drawing.box("metal3", x_outer - 0.15, y_track, x_outer + 0.15, Y_XN_JOG + 0.15)
    drawing.stack(x_outer, Y_XN_BAR, 3)
    drawing.via1(x_inner, Y_XN_BAR, horizontal=False)
    drawing.box("metal2", min(x_outer, x_inner), Y_XN_BAR - 0.1, max(x_outer, x_inner), Y_XN_BAR + 0.1)

    # join the gates in poly and run the inner one up to its pmos
    y_bar = device.top + 0.36
    for left, right in device.gates:
        drawing.box("gatpoly", left, device.top, right, y_bar + 0.15)
    drawing.box("gatpoly", device.gates[0][0], y_bar - 0.15, device.gates[1][1], y_bar + 0.15)
    inner_gate = device.gates[1] if side < 0 else device.gates[0]
    drawing.box("gatpoly", inner_gate[0], y_bar, inner_gate[1], Y_PMOS)

# Place the latch pmos, reset and cross-coupled devices on the node's stripe
for side in (-1, 1):
    if side < 0:
        place("pmos", X - 2.43, Y_PMOS, 1.0, 0.13, 1)
        place("pmos", X - 1.92, Y_PMOS, 1.0, 0.26, 1)
        place("pmos", X - 3.45, Y_PMOS, 0.3, 0.13, 1)
    else:
        place("pmos", X + 1.92, Y_PMOS, 1.0, 0.13, 1)
        place("pmos", X + 1.28, Y_PMOS, 1.0, 0.26, 1)
        place("pmos", X + 2.94, Y_PMOS, 0.3, 0.13, 1)
    for offset in (2.94, 2.43, 1.28):
        x = at(side, offset)
        drawing.box("metal1", x - 0.08, Y_PMOS + 0.1, x + 0.08, Y_VDD + 0.01)

    # run the latch node straight up
    x_node = at(side, 1.92)
    drawing.box("metal1", x_node - 0.08, Y_LATCH_N + 1.4, x_node + 0.08, Y_PMOS + 0.1)

    # join the reset and precharge clock gates
    x_reset = at(side, 2.175)
    x_precharge = at(side, 3.195)
    for x in (x_reset, x_precharge):
        drawing.box("gatpoly", x - 0.065, Y_CLOCK - 0.15, x + 0.065, Y_PMOS)
    drawing.box("gatpoly", min(x_reset, x_precharge) - 0.065, Y_CLOCK - 0.15,
                max(x_reset, x_precharge) + 0.065, Y_CLOCK + 0.15)
    x_clock = at(side, 2.55)
    drawing.box("cont", x_clock - 0.08, Y_CLOCK - 0.08, x_clock + 0.08, Y_CLOCK + 0.08)
    drawing.stack(x_clock, Y_CLOCK, 4)

    # take the precharge drain to the pair drain
    x_precharge_drain = at(side, 3.45)
    x_outer = at(side, 2.56)
    drawing.box("metal3", min(x_outer, x_precharge_drain) - 0.15, Y_XN_JOG - 0.15,
                max(x_outer, x_precharge_drain) + 0.15, Y_XN_JOG + 0.15)
    drawing.box("metal3", x_precharge_drain - 0.15, Y_XN_JOG, x_precharge_drain + 0.15, Y_PMOS + 0.15)
    drawing.stack(x_precharge_drain, Y_PMOS + 0.15, 3)

# Cross-couple the latch on equal Metal2
for side, y_cross in ((-1, Y_LATCHP_CROSS), (1, Y_LATCHN_CROSS)):
    x_gate = at(side, 1.60)
    x_pad = at(side, 1.45)
    drawing.box("gatpoly", min(x_gate, x_pad) - 0.15, y_cross - 0.15, max(x_gate, x_pad) + 0.15, y_cross + 0.15)
    drawing.box("cont", x_pad - 0.08, y_cross - 0.08, x_pad + 0.08, y_cross + 0.08)
    drawing.box("metal1", x_pad - 0.15, y_cross - 0.15, x_pad + 0.15, y_cross + 0.15)
    drawing.via1(x_pad, y_cross)
    x_node = at(-side, 1.92)
    drawing.via1(x_node, y_cross)
    drawing.box("metal2", min(x_pad, x_node), y_cross - 0.1, max(x_pad, x_node), y_cross + 0.1)

# Run the clock up the axis on Metal4
drawing.stack(X - PITCH_SHORT, y_clock_bar, 4)
drawing.box("metal4", X - PITCH_SHORT - 0.19, y_clock_bar - 0.19, X + 0.19, y_clock_bar + 0.19)
drawing.box("metal4", X - 0.19, y_clock_bar - 0.19, X + 0.19, Y_CLOCK + 0.19)
drawing.box("metal4", at(-1, 2.55) - 0.19, Y_CLOCK - 0.19, at(1, 2.55) + 0.19, Y_CLOCK + 0.19)

# Place the output buffers, mirrored
U_FIRST = 4.5
U_SECOND = 5.6
for side, output in ((-1, "outn"), (1, "outp")):
    place("nmos", leftmost(side, U_FIRST, 2), Y_BUFFER_N, 0.5, 0.13, 1)
    place("pmos", leftmost(side, U_FIRST, 2), Y_PMOS, 1.0, 0.13, 1)
    second_n = place("nmos", leftmost(side, U_SECOND, 2), Y_BUFFER_N, 2.0, 0.13, 1)
    place("pmos", leftmost(side, U_SECOND, 3), Y_PMOS, 3.0, 0.13, 2)

    # tie the substrate and link it to the rail
    tap_left = min(at(side, 3.9), at(side, CORE_EDGE))
    drawing.ptap(tap_left, Y_SIDE_TAP, 3.4, RAIL)
    drawing.box("metal1", tap_left, Y_SIDE_TAP, tap_left + 3.4, Y_SIDE_TAP + RAIL)
    x_link = at(side, 7.0)
    drawing.via1(x_link, Y_SIDE_TAP + RAIL / 2, horizontal=False)
    drawing.via1(x_link, RAIL / 2, horizontal=False)
    drawing.box("metal2", x_link - 0.1, RAIL / 2, x_link + 0.1, Y_SIDE_TAP + RAIL / 2)

    # connect the sources
    for offset in (U_FIRST + PITCH_SHORT, U_SECOND):
        x = at(side, offset)
        drawing.box("metal1", x - 0.08, Y_SIDE_TAP + RAIL - 0.01, x + 0.08, Y_BUFFER_N + 0.2)
    for offset in (U_FIRST + PITCH_SHORT, U_SECOND, U_SECOND + 2 * PITCH_SHORT):
        x = at(side, offset)
        drawing.box("metal1", x - 0.08, Y_PMOS + 0.1, x + 0.08, Y_VDD + 0.01)

    # feed the first inverter from the latch node
    x_gate = at(side, U_FIRST + 0.255)
    drawing.box("gatpoly", x_gate - 0.065, Y_BUFFER_N + 0.5, x_gate + 0.065, Y_PMOS)
    x_pad = at(side, U_FIRST + 0.56)
    drawing.box("gatpoly", min(x_gate, x_pad) - 0.15, Y_TO_BUFFER - 0.15, max(x_gate, x_pad) + 0.15, Y_TO_BUFFER + 0.15)
    drawing.box("cont", x_pad - 0.08, Y_TO_BUFFER - 0.08, x_pad + 0.08, Y_TO_BUFFER + 0.08)
    drawing.box("metal1", x_pad - 0.15, Y_TO_BUFFER - 0.15, x_pad + 0.15, Y_TO_BUFFER + 0.15)
    drawing.via1(x_pad, Y_TO_BUFFER)
    x_node = at(side, 1.92)
    drawing.via1(x_node, Y_TO_BUFFER)
    drawing.box("metal2", min(x_node, x_pad), Y_TO_BUFFER - 0.1, max(x_node, x_pad), Y_TO_BUFFER + 0.1)

    # feed the second inverter
    x_buffer = at(side, U_FIRST)
    drawing.box("metal1", x_buffer - 0.08, Y_BUFFER_N + 0.4, x_buffer + 0.08, Y_PMOS + 0.1)
    y_second = 11.6
    x_second_pad = at(side, U_SECOND - 0.05)
    for offset in (0.255, 0.765):
        x = at(side, U_SECOND + offset)
        drawing.box("gatpoly", x - 0.065, y_second - 0.15, x + 0.065, Y_PMOS)
    x = at(side, U_SECOND + 0.255)
    drawing.box("gatpoly", x - 0.065, second_n.top, x + 0.065, y_second)
    x_far = at(side, U_SECOND + 0.765)
    drawing.box("gatpoly", min(x_second_pad, x_far) - 0.15, y_second - 0.15,
                max(x_second_pad, x_far) + 0.15, y_second + 0.15)
    drawing.box("cont", x_second_pad - 0.08, y_second - 0.08, x_second_pad + 0.08, y_second + 0.08)
    x_joint = x_buffer - side * 0.15
    drawing.box("metal1", min(x_joint, x_second_pad), y_second - 0.13, max(x_joint, x_second_pad), y_second + 0.13)
    drawing.box("metal1", x_second_pad - 0.15, y_second - 0.15, x_second_pad + 0.15, y_second + 0.15)

    # label the output
    x_output = at(side, U_SECOND + PITCH_SHORT)
    drawing.box("metal1", x_output - 0.08, second_n.top - 0.1, x_output + 0.08, Y_PMOS + 0.1)
    drawing.label("metal1", output, x_output, (second_n.top + Y_PMOS) / 2)

# Place the reference capacitor beside the pair
X_CAP = X + 4.3
Y_CAP = 1.4
drawing.pcell("cmim", {"w": "10u", "l": "10u"}, X_CAP, Y_CAP)
x_plate_tap = X_CAP + 5.0
drawing.stack(x_plate_tap, RAIL / 2, 5)
drawing.box("metal5", x_plate_tap - 0.35, RAIL / 2, x_plate_tap + 0.35, Y_CAP)

# Bring the top plate down to the reference bar
drawing.box("topmetal1", X_CAP + 9.5, y_vref - 0.82, X_ISLAND + 0.82, y_vref + 0.82)
drawing.pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                            "vt1_columns": 1, "vt1_rows": 1}, X_ISLAND, y_vref)
drawing.stack(X_ISLAND, y_vref, 5)

# Place the reference divider, both ends at the bottom
resistor = {"w": "0.5u", "l": "11.47u", "b": 7, "ps": "0.18u"}
Y_RESISTOR = 1.85
drawing.pcell("rppd", resistor, X_RESISTOR, Y_RESISTOR)
drawing.pcell("rppd", resistor, X_RESISTOR + 6.1, Y_RESISTOR)
y_terminal = Y_RESISTOR - 0.3
x_join = X_RESISTOR + 5.68
drawing.box("metal1", x_join - 0.15, y_terminal - 0.15, x_join + 0.15, y_vref + 0.13)
drawing.box("metal1", X_RESISTOR + 4.78, y_terminal - 0.15, X_RESISTOR + 6.58, y_terminal + 0.15)

# Supply the upper resistor from the top rail
x_supply = X_RESISTOR - 0.3
drawing.via1(at(1, CORE_EDGE) - 0.3, Y_VDD + 0.5)
drawing.box("metal2", at(1, CORE_EDGE) - 0.3, Y_VDD + 0.4, x_supply + 0.1, Y_VDD + 0.6)
drawing.box("metal2", x_supply - 0.1, y_terminal, x_supply + 0.1, Y_VDD + 0.6)
drawing.via1(X_RESISTOR + 0.25, y_terminal)
drawing.box("metal2", x_supply - 0.1, y_terminal - 0.1, X_RESISTOR + 0.25, y_terminal + 0.1)

# Place the enable switch at the divider's foot
x_foot = X_RESISTOR + 6.1 + 5.01
ENABLE_FINGERS = 8
enable = drawing.mos("nmos", x_foot + 0.9, Y_TAIL, 16.0, 0.13, ENABLE_FINGERS)

# Take the odd stripes to the rail and join the even ones to the foot on Metal2
for index in range(1, ENABLE_FINGERS, 2):
    left, right = enable.stripes[index]
    drawing.box("metal1", left, RAIL - 0.01, right, enable.bottom + 0.2)
left, right = enable.stripes[0]
drawing.box("metal1", x_foot, y_terminal - 0.15, right, y_terminal + 0.15)
drawing.box("metal1", left, y_terminal - 0.15, right, enable.bottom + 0.2)
y_enable_mid = (enable.bottom + enable.top) / 2
x_first = drawing.stripe_via(enable, 0, y_enable_mid)
for index in range(2, ENABLE_FINGERS + 1, 2):
    x_last = drawing.stripe_via(enable, index, y_enable_mid)
drawing.box("metal2", x_first, y_enable_mid - 0.1, x_last, y_enable_mid + 0.1)
y_enable = drawing.gate_strap(enable, "top")
drawing.label("metal1", "en", (enable.gates[0][0] + enable.gates[-1][1]) / 2, y_enable)
X_END = enable.stripes[-1][1] + 0.6

# Draw the supply rails with taps
drawing.ptap(at(-1, CORE_EDGE), 0, X_END - at(-1, CORE_EDGE), RAIL)
drawing.box("metal1", at(-1, CORE_EDGE), 0, X_END, RAIL)
drawing.ntap(at(-1, CORE_EDGE), Y_VDD, 2 * CORE_EDGE, 1.0)
drawing.box("metal1", at(-1, CORE_EDGE), Y_VDD, at(1, CORE_EDGE), Y_VDD + 1.0)
drawing.box("nwell", at(-1, CORE_EDGE) - 0.24, Y_PMOS - 0.31, at(1, CORE_EDGE) + 0.24, Y_VDD + 1.24)
drawing.label("metal1", "vss", X, RAIL / 2)
drawing.label("metal1", "vdd", X, Y_VDD + 0.5)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampler.gds")
