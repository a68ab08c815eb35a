# encoding: utf-8
load File.join($root, "layout", "template.rb")

c = Trpass.cell("xor2_cmos_1", 8)
cut = Trpass::RULES[:cont_size]
half = cut / 2

# DEVICES
# Gates from the left are B (inverter), B, B_N, then A on the nMOS with A_N on
# the pMOS, the reverse of that, and A (inverter). The Activ between B_N and A is 0.26 longer than the contacted
# pitch so that the X pin and the contact of the A gate both fit beside the X
# column. Devices are 0.70 and 1.06 um wide, not the 0.74 and 1.12 of inv_1,
# because the poly between the rows needs 1.06 um.
spans = [0.34, 0.38, 0.38, 0.64, 0.38, 0.38, 0.34]
gates = c.strip(:nmos, 0.11, 0.48, 0.70, spans)
c.strip(:pmos, 0.11, 2.24, 1.06, spans)
g1, g2, g3, g4, g5, g6 = gates

left_end = 0.11 + 0.15                          # B_N
vss_left = g1 + 0.32
n_left = g2 + 0.32                              # n1 and p1
out = g3 + 0.35                                 # X
n_right = g4 + 0.32
vss_right = g5 + 0.32
right_end = g6 + 0.32                           # A_N

contact = lambda do |cx, y|
  c.rect(:cont, cx - half, y, cx + half, y + cut)
end

# Poly joining the nMOS and pMOS halves of one gate
column = lambda do |gate|
  c.rect(:gatpoly, gate, 1.36, gate + 0.13, 2.06)
end

# SUPPLY STRAPS
[vss_left, vss_right].each do |cx|
  contact.call(cx, 0.55)
  c.rect(:metal1, cx - half, 0.0, cx + half, 0.76)
  contact.call(cx, 3.07)
  c.rect(:metal1, cx - half, 3.02, cx + half, 3.78)
end

# INNER NODES
# n1 and p1 each join the two halves of their network under and over the X
# column, so every path to X runs through one of these links.
[n_left, n_right].each do |cx|
  contact.call(cx, 0.55)
  contact.call(cx, 3.07)
end
c.rect(:metal1, n_left - half - 0.05, 0.55, n_right + half + 0.05, 0.71)
c.rect(:metal1, n_left - half - 0.05, 3.07, n_right + half + 0.05, 3.23)

# INVERTER OUTPUTS
[left_end, right_end].each do |cx|
  [0.55, 0.95, 2.31, 2.65, 2.99].each { |y| contact.call(cx, y) }
  c.rect(:metal1, cx - half, 0.50, cx + half, 3.20)
end

# B_N runs over the pMOS to its gate contact, which sits just under the pMOS
# Activ so that the B pin below keeps its 0.70 um height.
column.call(g3)
b_n = g3 + 0.13 - 0.15
c.rect(:gatpoly, b_n - 0.15, 1.87, b_n + 0.15, 2.17)
contact.call(b_n, 1.94)
c.rect(:metal1, left_end - half, 2.40, b_n + half, 2.56)
c.rect(:metal1, b_n - half, 1.89, b_n + half, 2.56)

# A_N reaches the nMOS gate at g5 and the pMOS gate at g4 through one poly
# bar, and its contact sits on the g5 leg under the bar.
c.rect(:gatpoly, g4, 1.73, g5 + 0.13, 1.86)
c.rect(:gatpoly, g4, 1.73, g4 + 0.13, 2.06)
c.rect(:gatpoly, g5, 1.36, g5 + 0.13, 1.86)
a_n = g5 + 0.15
c.rect(:gatpoly, g5, 1.25, g5 + 0.30, 1.55)
contact.call(a_n, 1.32)
c.rect(:metal1, a_n - half - 0.05, 1.32, right_end + half, 1.48)

# B
[g1, g2].each { |gate| column.call(gate) }
c.rect(:gatpoly, g1, 1.25, g2 + 0.13, 1.55)
contact.call(vss_left, 1.32)
b_pin = [left_end + half + 0.18, 1.01, left_end + half + 0.90, 1.71]
c.pin("B", b_pin)

# A
# The nMOS gate at g4 has its own contact beside the X pin. The pMOS gate at
# g5 joins the inverter gate at g6 through a poly bridge over the VSS column.
a_lower = g4 + 0.18
c.rect(:gatpoly, g4 + 0.03, 1.25, g4 + 0.33, 1.55)
contact.call(a_lower, 1.32)
column.call(g6)
c.rect(:gatpoly, g5, 2.04, g6 + 0.13, 2.17)
a_upper = g6 + 0.13 - 0.15
c.rect(:gatpoly, a_upper - 0.15, 1.87, a_upper + 0.15, 2.17)
contact.call(a_upper, 1.94)
c.pin("A", [a_lower - half, 1.66, a_upper + half, 2.36], [a_lower - half, 1.27, a_lower + half, 1.66])

# X
contact.call(out, 0.95)
[2.31, 2.65].each { |y| contact.call(out, y) }
c.pin("X", [b_pin[2] + 0.18, 0.89, b_pin[2] + 0.90, 1.59], [out - half, 1.59, out + half, 2.86])

c.write
