# Delay inverter layout

import sys

from common import Drawing

W_N1, W_P1 = 2.0, 4.4
W_N2, W_P2 = 6.0, 11.0
L = 0.13

drawing = Drawing("delay_inverter")

# Row heights
rail_height = 0.78
y_n = rail_height + 0.6
y_p = y_n + W_N2 / 2 + 1.4
x_first = 0.8
x_second = 2.6
width = x_second + 4 * (L + 0.38) + 0.81 + 0.5

# Place the first stage left and the second right
n1 = drawing.mos("nmos", x_first, y_n, W_N1, L, 1)
p1 = drawing.mos("pmos", x_first, y_p, W_P1, L, 1)
n2 = drawing.mos("nmos", x_second, y_n, W_N2, L, 2)
p2 = drawing.mos("pmos", x_second, y_p, W_P2, L, 4)
y_top_device = max(p1.top, p2.top)

# Draw the supply rails with taps
drawing.ptap(0, 0, width, rail_height)
drawing.box("metal1", 0, 0, width, rail_height)
y_rail = y_top_device + 0.5
drawing.ntap(0, y_rail, width, 1.0)
drawing.box("metal1", 0, y_rail, width, y_rail + 1.0)
drawing.box("nwell", -0.31, y_p - 0.31, width + 0.31, y_rail + 1.24)

# Connect the sources to the rails
for device, stripes in ((n1, [0]), (n2, [0, 2])):
    for index in stripes:
        left, right = device.stripes[index]
        drawing.box("metal1", left, rail_height - 0.01, right, device.bottom + 0.2)
for device, stripes in ((p1, [0]), (p2, [0, 2, 4])):
    for index in stripes:
        left, right = device.stripes[index]
        drawing.box("metal1", left, device.top - 0.2, right, y_rail + 0.01)

# Join the input gates on the left
x_in = 0.3
y_gate_n1 = drawing.gate_strap(n1, "top", x_from=x_in - 0.13)
y_gate_p1 = drawing.gate_strap(p1, "bottom", x_from=x_in - 0.13)
drawing.box("metal1", x_in - 0.13, y_gate_n1, x_in + 0.13, y_gate_p1)
drawing.label("metal1", "in", x_in, (y_gate_n1 + y_gate_p1) / 2)

# Take the middle node to the second stage
x_mid = x_second - 0.45
y_gate_n2 = drawing.gate_strap(n2, "top", x_from=x_mid - 0.13)
y_gate_p2 = drawing.gate_strap(p2, "bottom", x_from=x_mid - 0.13)
drawing.box("metal1", x_mid - 0.13, y_gate_n2, x_mid + 0.13, y_gate_p2)
x_drain1 = drawing.stripe_via(n1, 1, (n1.bottom + n1.top) / 2)
drawing.stripe_via(p1, 1, (p1.bottom + p1.top) / 2)
y_mid = (y_gate_n2 + y_gate_p2) / 2
drawing.box("metal2", x_drain1 - 0.1, (n1.bottom + n1.top) / 2, x_drain1 + 0.1, (p1.bottom + p1.top) / 2)
drawing.box("metal2", x_drain1 - 0.1, y_mid - 0.1, x_mid, y_mid + 0.1)
drawing.via1(x_mid, y_mid)

# Join the output drains on Metal2
y_out_n = (n2.bottom + n2.top) / 2
y_out_p = (p2.bottom + p2.top) / 2
x_out = drawing.stripe_via(n2, 1, y_out_n)
drawing.stripe_via(p2, 1, y_out_p)
x_out_right = drawing.stripe_via(p2, 3, y_out_p)
drawing.box("metal2", x_out - 0.1, y_out_n, x_out + 0.1, y_out_p)
drawing.box("metal2", x_out - 0.1, y_out_p - 0.1, x_out_right + 0.1, y_out_p + 0.1)
drawing.label("metal2", "out", x_out, (y_out_n + y_out_p) / 2)

# Label the supplies
drawing.label("metal1", "vss", width / 2, rail_height / 2)
drawing.label("metal1", "vdd", width / 2, y_rail + 0.5)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_inverter.gds")
