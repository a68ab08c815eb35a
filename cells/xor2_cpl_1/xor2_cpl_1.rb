# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("xor2_cpl_1", 12)
half = Trpass::RULES[:cont_size] / 2
chain_y, chain_w = 0.48, 0.74
lower, upper = chain_y + 0.15, chain_y + chain_w - 0.15    # contact rows of a column

# Metal1 over a contact column, centred on x
wire = lambda do |x, y1, y2|
  cell.rect(:metal1, x - half, y1, x + half, y2)
end

# DEVICES
# The inverter on N_X stands at the left end and the one on N_XN at the right
# end, with the pass pairs between them, so that each inner node reaches its
# inverter without crossing the other. Both inverters keep their output
# column on the cell side.
mn4 = cell.nmos(0.105, chain_y, 0.74)
mp2 = cell.pmos(0.105, 2.18, 1.12)
x_col, left_vss = mn4.columns

# The pass devices are two strips, N_X A N_XN and N_X A_N N_XN, with the B
# gates outside and the B_N gates inside so that each pair of gates is
# joined by its own poly bar. A strip leaves the contacts to the cell, which
# lets N_X run in Metal1 along the bottom of pair a.
spans = [0.34, 0.38, 0.34]
pair_a = cell.strip(:nmos, 1.125, chain_y, chain_w, spans)
pair_b = cell.strip(:nmos, 3.165, chain_y, chain_w, spans)
n_x_a, a_col, n_xn_a = pair_a.columns
n_x_b, a_n_col, n_xn_b = pair_b.columns

mn5 = cell.nmos(4.695, chain_y, 0.74)
mp3 = cell.pmos(4.695, 2.18, 1.12)
right_vss, x_n_col = mn5.columns

# Restorers over pair a. MP0 stands on the left N_X column, and MP1, drawn
# VDD first, takes N_XN down to the bar.
mp0 = cell.pmos(n_x_a - half - Trpass::RULES[:activ_cont_enclosure], 3.05, 0.2)
mp1 = cell.pmos(2.205, 3.05, 0.2)

# CONTACTS
# Full columns where nothing passes underneath, the upper contact only where
# the N_X strap runs along the bottom of pair a
[n_x_a, n_x_b, a_n_col, n_xn_b].each { |x| [lower, upper].each { |y| cell.contact(x, y) } }
[a_col, n_xn_a].each { |x| cell.contact(x, upper) }

# SUPPLY STRAPS
[left_vss, right_vss].each { |x| wire.call(x, 0.0, chain_y + chain_w) }
[left_vss, right_vss].each { |x| wire.call(x, 3.30, 3.78) }
[mp0.columns.last, mp1.columns.first].each { |x| wire.call(x, 3.33, 3.78) }

# INVERTER GATES
[mn4, mn5].each { |device| cell.rect(:gatpoly, device.gates.first, 1.40, device.gate_right(0), 2.00) }

# N_X
# A strap along the bottom of pair a joins the two drains. The left column
# rises to MP0's drain, with branches to the gate of the left inverter and,
# under the restorers, to the gate of MP1.
cell.rect(:metal1, n_x_a - half, chain_y - 0.04, n_x_b + half, chain_y + 0.12)
wire.call(n_x_a, chain_y - 0.04, 3.33)
wire.call(n_x_b, chain_y - 0.04, chain_y + chain_w)
cell.contact(0.955, 1.70, poly: true)
cell.rect(:gatpoly, mn4.gate_right(0), 1.635, 0.955, 1.765)
cell.rect(:metal1, 0.825, 1.62, n_x_a + half, 1.78)
cell.contact(mp1.gates.first - 0.085, 2.81, poly: true)
cell.rect(:gatpoly, mp1.gates.first, 2.66, mp1.gate_right(0), 2.92)
cell.rect(:metal1, n_x_a - half, 2.73, mp1.gates.first - 0.085 + half + 0.05, 2.89)

# N_XN
# A Metal1 bar over the pass pairs joins the two drains, MP1's drain and a
# contact on MP0's gate, and a branch at the height of the inverter pins
# reaches the gate of the right inverter.
bar = [2.38, 2.54]
cell.rect(:metal1, 1.535, bar[0], n_xn_b + half, bar[1])
wire.call(n_xn_a, upper - half - 0.05, bar[1])
wire.call(n_xn_b, chain_y, bar[1])
wire.call(mp1.columns.last, bar[0], 3.33)
cell.contact(1.665, 2.46, poly: true)
cell.rect(:gatpoly, mp0.gates.first, 2.50, mp0.gate_right(0), 2.92)
cell.contact(mn5.gates.first - 0.135, 1.70, poly: true)
cell.rect(:metal1, n_xn_b - half, 1.62, mn5.gates.first - 0.005, 1.78)

# B_N
# The inner gates are joined above the chains, and the contact hangs from
# the bar into the gap between the pairs.
mid = (pair_a.columns.last + pair_b.columns.first) / 2
cell.rect(:gatpoly, pair_a.gates.last, 1.29, pair_b.gate_right(0), 1.42)
cell.contact(mid, 1.14, poly: true)
cell.pin("B_N", [mid - 0.25, 0.78, mid + 0.25, 1.38])

# B
[[pair_a, 0], [pair_b, 1]].each do |pair, index|
  cell.rect(:gatpoly, pair.gates[index], 1.40, pair.gate_right(index), 1.80)
end
cell.rect(:gatpoly, pair_a.gates.first, 1.67, pair_b.gate_right(1), 1.80)
cell.contact(mid, 1.90, poly: true)
cell.pin("B", [mid - 0.25, 1.56, mid + 0.25, 2.20])

# A AND A_N
wire.call(a_col, upper - half - 0.05, 1.30)
cell.pin("A", [a_col - 0.25, 1.30, a_col + 0.25, 2.20])
wire.call(a_n_col, chain_y, 1.30)
cell.pin("A_N", [a_n_col - 0.25, 1.30, a_n_col + 0.25, 2.20])

# X AND X_N
wire.call(x_col, chain_y + chain_w, 2.18)
cell.pin("X", [0.095, 1.40, 0.645, 2.00])
wire.call(x_n_col, chain_y + chain_w, 2.18)
cell.pin("X_N", [x_n_col - 0.145, 1.30, cell.width - 0.09, 2.10])

cell.write
