# SR latch layout

import sys

from common import Drawing

W_N, W_P, L = 2.0, 1.5, 0.13
PITCH = L + 0.38

drawing = Drawing("sr_latch")

# Row heights
rail_height = 0.78
x0 = 0.6
y_n = rail_height + 0.6
y_in = y_n + W_N + 0.45
y_q = y_in + 0.5
y_qb = y_q + 0.6
y_p = y_qb + 0.5

# Place each row on one diffusion, stripes q n1 vss n2 qb below and vdd q vdd qb vdd above
# The reset half mirrors the set half about the shared supply stripe.
nmos = [drawing.mos("nmos", x0 + index * PITCH, y_n, W_N, L, 1) for index in range(4)]
pmos = [drawing.mos("pmos", x0 + index * PITCH, y_p, W_P, L, 1) for index in range(4)]
stripes = [nmos[0].stripes[0]] + [device.stripes[1] for device in nmos]
centres = [(left + right) / 2 for left, right in stripes]
gates = [(device.gates[0][0] + device.gates[0][1]) / 2 for device in nmos]
axis = centres[2]
width = 2 * axis

# Draw the supply rails with taps
drawing.ptap(0, 0, width, rail_height)
drawing.box("metal1", 0, 0, width, rail_height)
y_rail = pmos[0].top + 0.6
drawing.ntap(0, y_rail, width, 1.0)
drawing.box("metal1", 0, y_rail, width, y_rail + 1.0)
drawing.box("nwell", -0.31, y_p - 0.31, width + 0.31, y_rail + 1.24)
left, right = stripes[2]
drawing.box("metal1", left, rail_height - 0.01, right, y_n + 0.2)
for index in (0, 2, 4):
    left, right = stripes[index]
    drawing.box("metal1", left, pmos[0].top - 0.2, right, y_rail + 0.01)

# Run each gate from nmos to pmos
for centre in gates:
    drawing.box("gatpoly", centre - L / 2, nmos[0].top, centre + L / 2, pmos[0].bottom)

# Contact the inputs on the outer gates
drawing.poly_contact(gates[0], y_in)
drawing.poly_contact(gates[3], y_in)
drawing.label("metal1", "s_b", gates[0], y_in)
drawing.label("metal1", "r_b", gates[3], y_in)

# Take the cross-coupled gates to the axis
drawing.poly_contact(gates[2], y_q)
drawing.box("metal1", axis - 0.1, y_q - 0.13, gates[2], y_q + 0.13)
drawing.via1(axis, y_q, horizontal=False)
drawing.poly_contact(gates[1], y_qb)
drawing.box("metal1", gates[1], y_qb - 0.13, axis + 0.1, y_qb + 0.13)
drawing.via1(axis, y_qb, horizontal=False)

# Route both outputs on equal Metal2
y_n_mid = (nmos[0].bottom + nmos[0].top) / 2
y_p_mid = (pmos[0].bottom + pmos[0].top) / 2
for stripe_n, stripe_p, y_track in ((0, 1, y_q), (4, 3, y_qb)):
    x_n = centres[stripe_n]
    x_p = centres[stripe_p]
    drawing.via1(x_n, y_n_mid, horizontal=False)
    drawing.via1(x_p, y_p_mid, horizontal=False)
    drawing.box("metal2", x_n - 0.1, y_n_mid, x_n + 0.1, y_track + 0.1)
    drawing.box("metal2", x_p - 0.1, y_track - 0.1, x_p + 0.1, y_p_mid)
    drawing.box("metal2", min(x_n, axis) - 0.1, y_track - 0.1, max(x_n, axis) + 0.1, y_track + 0.1)
drawing.label("metal2", "q", centres[0], (y_n_mid + y_q) / 2)
drawing.label("metal2", "qb", centres[4], (y_n_mid + y_qb) / 2)

# Label the supplies
drawing.label("metal1", "vss", axis, rail_height / 2)
drawing.label("metal1", "vdd", axis, y_rail + 0.5)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sr_latch.gds")
