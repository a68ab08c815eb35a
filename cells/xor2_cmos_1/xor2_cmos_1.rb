# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("xor2_cmos_1", 8)
half = Trpass::RULES[:cont_size] / 2

# DEVICES
# Gates from the left are B (inverter), B, B_N, then A on the nMOS with A_N on
# the pMOS, the reverse of that, and A (inverter). The Activ between B_N and A is 0.26 longer than the contacted
# pitch so that the X pin and the contact of the A gate both fit beside the X
# column. Devices are 0.70 and 1.06 um wide, not the 0.74 and 1.12 of inv_1,
# because the poly between the rows needs 1.06 um.
spans = [0.34, 0.38, 0.38, 0.64, 0.38, 0.38, 0.34]
strip = cell.strip(:nmos, 0.11, 0.48, 0.70, spans)
cell.strip(:pmos, 0.11, 2.24, 1.06, spans)
g1, g2, g3, g4, g5, g6 = strip.gates
left_end, vss_left, n_left, out, n_right, vss_right, right_end = strip.columns
out += 0.03                                     # X, clear of the A gate contact

# Poly joining the nMOS and pMOS halves of one gate
column = lambda do |gate|
  cell.rect(:gatpoly, gate, 1.36, gate + strip.length, 2.06)
end

# SUPPLY STRAPS
[vss_left, vss_right].each do |cx|
  cell.contact(cx, 0.63)
  cell.rect(:metal1, cx - half, 0.0, cx + half, 0.76)
  cell.contact(cx, 3.15)
  cell.rect(:metal1, cx - half, 3.02, cx + half, 3.78)
end

# INNER NODES
# n1 and p1 each join the two halves of their network under and over the X
# column, so every path to X runs through one of these links.
[n_left, n_right].each do |cx|
  cell.contact(cx, 0.63)
  cell.contact(cx, 3.15)
end
cell.rect(:metal1, n_left - half - 0.05, 0.55, n_right + half + 0.05, 0.71)
cell.rect(:metal1, n_left - half - 0.05, 3.07, n_right + half + 0.05, 3.23)

# INVERTER OUTPUTS
[left_end, right_end].each do |cx|
  [0.63, 1.03, 2.39, 2.73, 3.07].each { |y| cell.contact(cx, y) }
  cell.rect(:metal1, cx - half, 0.50, cx + half, 3.20)
end

# B_N runs over the pMOS to its gate contact, which sits just under the pMOS
# Activ so that the B pin below keeps its 0.70 um height.
column.call(g3)
b_n = strip.gate_right(2) - 0.15
cell.contact(b_n, 2.02, poly: true)
cell.rect(:metal1, left_end - half, 2.40, b_n + half, 2.56)
cell.rect(:metal1, b_n - half, 1.89, b_n + half, 2.56)

# A_N reaches the nMOS gate at g5 and the pMOS gate at g4 through one poly
# bar, and its contact sits on the g5 leg under the bar.
cell.rect(:gatpoly, g4, 1.73, strip.gate_right(4), 1.86)
cell.rect(:gatpoly, g4, 1.73, strip.gate_right(3), 2.06)
cell.rect(:gatpoly, g5, 1.36, strip.gate_right(4), 1.86)
a_n = g5 + 0.15
cell.contact(a_n, 1.40, poly: true)
cell.rect(:metal1, a_n - half - 0.05, 1.32, right_end + half, 1.48)

# B
[g1, g2].each { |gate| column.call(gate) }
cell.rect(:gatpoly, g1, 1.25, strip.gate_right(1), 1.55)
cell.contact(vss_left, 1.40)
b_pin = [left_end + half + 0.18, 1.01, left_end + half + 0.90, 1.71]
cell.pin("B", b_pin)

# A
# The nMOS gate at g4 has its own contact beside the X pin. The pMOS gate at
# g5 joins the inverter gate at g6 through a poly bridge over the VSS column.
a_lower = g4 + 0.18
cell.contact(a_lower, 1.40, poly: true)
column.call(g6)
cell.rect(:gatpoly, g5, 2.04, strip.gate_right(5), 2.17)
a_upper = strip.gate_right(5) - 0.15
cell.contact(a_upper, 2.02, poly: true)
cell.pin("A", [a_lower - half, 1.66, a_upper + half, 2.36], [a_lower - half, 1.27, a_lower + half, 1.66])

# X
[1.03, 2.39, 2.73].each { |y| cell.contact(out, y) }
cell.pin("X", [b_pin[2] + 0.18, 0.89, b_pin[2] + 0.90, 1.59], [out - half, 1.59, out + half, 2.86])

cell.write
