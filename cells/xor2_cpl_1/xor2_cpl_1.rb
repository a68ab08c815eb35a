# encoding: utf-8
load File.join($root, "layout", "template.rb")

c = Trpass.cell("xor2_cpl_1", 13)
cut = Trpass::RULES[:cont_size]

contact = lambda do |x, y|
  c.rect(:cont, x, y, x + cut, y + cut)
end

# DEVICES
# The pass devices are drawn as two pairs that share their input column,
# N_X A N_XN and N_X A_N N_XN, so that the B gates enclose the B_N gates and
# both can be joined by poly above the chains. One chain of four would
# interleave B and B_N, and NW.d and pSD.j leave no room for poly under it.
pair_a = 0.105
pair_b = pair_a + 2.26
[pair_a, pair_a + 0.51, pair_b, pair_b + 0.51].each { |x| c.nmos(x, 0.48, 0.74) }
n_x_end = pair_a + 0.07
a_col = pair_a + 0.58
n_xn_inner = pair_a + 1.09
n_x_inner = pair_b + 0.07
a_n_col = pair_b + 0.58
n_xn_end = pair_b + 1.09
gate_b_left = pair_a + 0.34
gate_b_n_left = pair_a + 0.85
gate_b_n_right = pair_b + 0.34
gate_b_right = pair_b + 0.85

# Output inverters. The 1.12 um pMOS are folded into 0.56 um fingers,
# VDD X_N VDD X VDD, to leave room for the X and X_N pins between the rows.
inv_x = 4.205
c.nmos(inv_x, 0.48, 0.74)
c.nmos(inv_x + 0.51, 0.48, 0.74)
big_x = inv_x - 0.51
c.pmos(big_x, 2.74, 1.12, ng: 2)
c.pmos(big_x + 1.02, 2.74, 1.12, ng: 2)
x_n_col = inv_x + 0.07
vss_col = inv_x + 0.58
x_col = inv_x + 1.09
n_xn_gate = inv_x + 0.34                        # MN5 and inner MP3 finger
n_x_gate = inv_x + 0.85                         # MN4 and inner MP2 finger
outer_n_xn = big_x + 0.34
outer_n_x = big_x + 1.87

# Restorers, each standing on the inner column that is its drain
c.pmos(n_xn_inner - 0.07, 3.05, 0.2)            # MP1
c.pmos(n_x_inner - 0.07, 3.05, 0.2)             # MP0
mp1_gate = n_xn_inner + 0.30
mp0_gate = n_x_inner + 0.30

# SUPPLY STRAPS
c.rect(:metal1, vss_col, 0.0, vss_col + cut, 0.48)
[big_x + 0.07, big_x + 1.09, big_x + 2.11].each { |x| c.rect(:metal1, x, 3.30, x + cut, 3.78) }
[n_xn_inner, n_x_inner].each { |x| c.rect(:metal1, x + 0.57, 3.33, x + 0.57 + cut, 3.78) }

# B_N
# The inner gates meet over the chains and drop to a contact in the gap
# between the pairs.
pin_x = n_xn_inner + 0.34
mid = pin_x + 0.36
c.rect(:gatpoly, gate_b_n_left, 1.29, gate_b_n_right + 0.13, 1.42)
c.rect(:gatpoly, mid - 0.065, 0.72, mid + 0.065, 1.42)
c.rect(:gatpoly, mid - 0.15, 0.72, mid + 0.15, 1.02)
contact.call(mid - 0.08, 0.79)
c.pin("B_N", [pin_x, 0.40, pin_x + 0.72, 1.10])

# B
[gate_b_left, gate_b_right].each { |g| c.rect(:gatpoly, g, 1.40, g + 0.13, 1.80) }
c.rect(:gatpoly, gate_b_left, 1.67, gate_b_right + 0.13, 1.80)
c.rect(:gatpoly, mid - 0.15, 1.60, mid + 0.15, 1.90)
contact.call(mid - 0.08, 1.67)
c.pin("B", [pin_x, 1.40, pin_x + 0.72, 2.10])

# A AND A_N
# The A_N pin covers the end column of its pair, which leaves sideways at
# chain height instead.
c.rect(:metal1, a_col, 1.22, a_col + cut, 2.56)
c.pin("A", [a_col - 0.39, 2.56, a_col + 0.33, 3.26])
c.rect(:metal1, a_n_col, 1.22, a_n_col + cut, 1.40)
c.pin("A_N", [a_n_col, 1.40, a_n_col + 0.72, 2.10])

# N_X
# Poly at 2.08 joins the outer column, MP1's gate and the inner column, which
# is MP0's drain. It then drops and runs under the MP3 pad to the MN4 gate.
drop_x = gate_b_right + 0.31
c.rect(:metal1, n_x_end, 1.22, n_x_end + cut, 2.36)
c.rect(:gatpoly, n_x_end - 0.07, 2.08, n_x_end + 0.23, 2.38)
contact.call(n_x_end, 2.15)
c.rect(:gatpoly, n_x_end - 0.07, 2.08, drop_x + 0.13, 2.21)
c.rect(:gatpoly, mp1_gate, 2.08, mp1_gate + 0.13, 2.92)
c.rect(:metal1, n_x_inner, 1.22, n_x_inner + cut, 3.07)
c.rect(:gatpoly, n_x_inner - 0.07, 2.08, n_x_inner + 0.23, 2.38)
contact.call(n_x_inner, 2.15)
c.rect(:gatpoly, drop_x, 1.77, drop_x + 0.13, 2.21)
c.rect(:gatpoly, drop_x, 1.77, n_x_gate + 0.13, 1.90)
c.rect(:gatpoly, n_x_gate, 1.40, n_x_gate + 0.13, 2.56)
c.rect(:gatpoly, n_x_gate, 3.37, outer_n_x + 0.13, 3.50)

# N_XN
# The MN5 gate stops below its pMOS fingers so that N_X can pass, and a
# Metal1 riser in front of the inverters joins it to the pad under the outer
# MP3 finger and to the outer N_XN column. Poly at 2.56 brings the inner
# column, MP1's drain and MP0's gate to the same pad.
riser = drop_x + 0.38
pad_n_xn = mp1_gate + 0.31
c.rect(:metal1, n_xn_inner, 1.22, n_xn_inner + cut, 3.07)
c.rect(:metal1, n_xn_inner, 2.63, pad_n_xn + 0.28, 2.79)
c.rect(:gatpoly, pad_n_xn, 2.56, pad_n_xn + 0.30, 2.86)
contact.call(pad_n_xn + 0.07, 2.63)
c.rect(:gatpoly, pad_n_xn + 0.30, 2.56, big_x - 0.07, 2.69)
c.rect(:gatpoly, mp0_gate, 2.56, mp0_gate + 0.13, 2.92)
c.rect(:gatpoly, big_x - 0.20, 2.43, riser - 0.07, 2.56)
c.rect(:gatpoly, riser - 0.07, 2.26, outer_n_xn + 0.13, 2.56)
contact.call(riser, 2.33)
c.rect(:metal1, riser, 0.74, riser + cut, 2.54)
c.rect(:metal1, n_xn_end, 0.79, riser + cut, 0.95)
c.rect(:gatpoly, riser - 0.07, 1.29, n_xn_gate + 0.13, 1.42)
c.rect(:gatpoly, riser - 0.07, 0.72, riser + 0.06, 1.42)
c.rect(:gatpoly, riser - 0.07, 0.72, riser + 0.23, 1.02)
contact.call(riser, 0.79)
c.rect(:gatpoly, outer_n_xn, 3.37, n_xn_gate + 0.13, 3.50)

# X AND X_N
[x_col, x_n_col].each do |x|
  c.rect(:metal1, x, 1.22, x + cut, 1.40)
  c.rect(:metal1, x, 2.10, x + cut, 2.74)
end
c.pin("X", [x_col - 0.12, 1.40, x_col + 0.60, 2.10])
c.pin("X_N", [x_n_col, 1.40, x_n_col + 0.72, 2.10])

c.write
