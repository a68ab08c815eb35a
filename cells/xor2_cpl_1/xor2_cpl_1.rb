# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("xor2_cpl_1", 13)
half = Trpass::RULES[:cont_size] / 2
enclosure = Trpass::RULES[:activ_cont_enclosure]

# Metal1 over a contact column, centred on x
wire = lambda do |x, y1, y2|
  cell.rect(:metal1, x - half, y1, x + half, y2)
end

# DEVICES
# The pass devices are drawn as two pairs that share their input column,
# N_X A N_XN and N_X A_N N_XN, so that the B gates enclose the B_N gates and
# both can be joined by poly above the chains. One chain of four would
# interleave B and B_N, and NW.d and pSD.j leave no room for poly under it.
pair_a = 0.105
pair_b = pair_a + 2.26
mn0 = cell.nmos(pair_a, 0.48, 0.74)
pitch = mn0.columns.last - mn0.columns.first
mn3 = cell.nmos(pair_a + pitch, 0.48, 0.74)
mn1 = cell.nmos(pair_b, 0.48, 0.74)
mn2 = cell.nmos(pair_b + pitch, 0.48, 0.74)
n_x_end, a_col = mn0.columns
n_xn_inner = mn3.columns.last
n_x_inner, a_n_col = mn1.columns
n_xn_end = mn2.columns.last

# Output inverters. The 1.12 um pMOS are folded into 0.56 um fingers,
# VDD X_N VDD X VDD, to leave room for the X and X_N pins between the rows.
inv_x = 4.205
mn5 = cell.nmos(inv_x, 0.48, 0.74)
mn4 = cell.nmos(inv_x + pitch, 0.48, 0.74)
big_x = inv_x - pitch
mp3 = cell.pmos(big_x, 2.74, 1.12, ng: 2)
mp2 = cell.pmos(big_x + mp3.columns.last - mp3.columns.first, 2.74, 1.12, ng: 2)
x_n_col, vss_col = mn5.columns
x_col = mn4.columns.last
n_xn_gate = mn5.gates.first                     # MN5 and inner MP3 finger
n_x_gate = mn4.gates.first                      # MN4 and inner MP2 finger

# Restorers, each standing on the inner column that is its drain
mp1 = cell.pmos(n_xn_inner - half - enclosure, 3.05, 0.2)
mp0 = cell.pmos(n_x_inner - half - enclosure, 3.05, 0.2)

# SUPPLY STRAPS
wire.call(vss_col, 0.0, 0.48)
[mp3.columns.first, mp3.columns.last, mp2.columns.last].each { |x| wire.call(x, 3.30, 3.78) }
[mp1, mp0].each { |restorer| wire.call(restorer.columns.last, 3.33, 3.78) }

# B_N
# The inner gates meet over the chains and drop to a contact in the gap
# between the pairs.
pin_x = n_xn_inner + 0.26
mid = pin_x + 0.36
cell.rect(:gatpoly, mn3.gates.first, 1.29, mn1.gate_right(0), 1.42)
cell.rect(:gatpoly, mid - 0.065, 0.72, mid + 0.065, 1.42)
cell.contact(mid, 0.87, poly: true)
cell.pin("B_N", [pin_x, 0.40, pin_x + 0.72, 1.10])

# B
[mn0, mn2].each { |device| cell.rect(:gatpoly, device.gates.first, 1.40, device.gate_right(0), 1.80) }
cell.rect(:gatpoly, mn0.gates.first, 1.67, mn2.gate_right(0), 1.80)
cell.contact(mid, 1.75, poly: true)
cell.pin("B", [pin_x, 1.40, pin_x + 0.72, 2.10])

# A AND A_N
# The A_N pin covers the end column of its pair, which leaves sideways at
# chain height instead.
wire.call(a_col, 1.22, 2.56)
cell.pin("A", [a_col - 0.47, 2.56, a_col + 0.25, 3.26])
wire.call(a_n_col, 1.22, 1.40)
cell.pin("A_N", [a_n_col - half, 1.40, a_n_col + 0.64, 2.10])

# N_X
# Poly at 2.08 joins the outer column, MP1's gate and the inner column, which
# is MP0's drain. It then drops and runs under the MP3 pad to the MN4 gate.
drop_x = mn2.gates.first + 0.31
wire.call(n_x_end, 1.22, 2.36)
cell.contact(n_x_end, 2.23, poly: true)
cell.rect(:gatpoly, n_x_end - 0.15, 2.08, drop_x + 0.13, 2.21)
cell.rect(:gatpoly, mp1.gates.first, 2.08, mp1.gate_right(0), 2.92)
wire.call(n_x_inner, 1.22, 3.07)
cell.contact(n_x_inner, 2.23, poly: true)
cell.rect(:gatpoly, drop_x, 1.77, drop_x + 0.13, 2.21)
cell.rect(:gatpoly, drop_x, 1.77, mn4.gate_right(0), 1.90)
cell.rect(:gatpoly, n_x_gate, 1.40, mn4.gate_right(0), 2.56)
cell.rect(:gatpoly, n_x_gate, 3.37, mp2.gate_right(1), 3.50)

# N_XN
# The MN5 gate stops below its pMOS fingers so that N_X can pass, and a
# Metal1 riser in front of the inverters joins it to the pad under the outer
# MP3 finger and to the outer N_XN column. Poly at 2.56 brings the inner
# column, MP1's drain and MP0's gate to the same pad.
riser = drop_x + 0.38 + half
pad_n_xn = mp1.gates.first + 0.31
wire.call(n_xn_inner, 1.22, 3.07)
cell.rect(:metal1, n_xn_inner - half, 2.63, pad_n_xn + 0.28, 2.79)
cell.contact(pad_n_xn + 0.15, 2.71, poly: true)
cell.rect(:gatpoly, pad_n_xn + 0.30, 2.56, big_x - 0.07, 2.69)
cell.rect(:gatpoly, mp0.gates.first, 2.56, mp0.gate_right(0), 2.92)
cell.rect(:gatpoly, big_x - 0.20, 2.43, riser - half - 0.07, 2.56)
cell.rect(:gatpoly, riser - half - 0.07, 2.26, mp3.gate_right(0), 2.56)
cell.contact(riser, 2.41)
wire.call(riser, 0.74, 2.54)
cell.rect(:metal1, n_xn_end - half, 0.79, riser + half, 0.95)
cell.rect(:gatpoly, riser - half - 0.07, 1.29, mn5.gate_right(0), 1.42)
cell.rect(:gatpoly, riser - half - 0.07, 0.72, riser - half + 0.06, 1.42)
cell.contact(riser, 0.87, poly: true)
cell.rect(:gatpoly, mp3.gates.first, 3.37, mn5.gate_right(0), 3.50)

# X AND X_N
[x_col, x_n_col].each do |x|
  wire.call(x, 1.22, 1.40)
  wire.call(x, 2.10, 2.74)
end
cell.pin("X", [x_col - 0.20, 1.40, x_col + 0.52, 2.10])
cell.pin("X_N", [x_n_col - half, 1.40, x_n_col + 0.64, 2.10])

cell.write
