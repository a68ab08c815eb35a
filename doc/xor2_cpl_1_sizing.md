# xor2_cpl_1 sizing

xor2_cpl_1 is a CPL XOR with dual-rail inputs and outputs. Four nMOS pass devices steer the input rails onto two internal nodes, a cross-coupled pair of small pMOS devices restores their high level, and an inverter on each node drives the outputs. N_X takes A when B is high and A_N when B is low, so it carries A xnor B and X = A xor B. N_XN takes the other rail in each case, so X_N is the complement of X.

The schematic is cells/xor2_cpl_1/xor2_cpl_1.cdl, with the port order `A A_N B B_N X X_N VDD VSS`.

## Devices

Every device is `sg13_lv_nmos` or `sg13_lv_pmos` with one finger, nMOS bodies on VSS and pMOS bodies on VDD.

| device | role | drain | gate | source | W (um) | L (um) |
|---|---|---|---|---|---|---|
| MN0 | pass | N_X | B | A | 0.74 | 0.13 |
| MN1 | pass | N_X | B_N | A_N | 0.74 | 0.13 |
| MN2 | pass | N_XN | B | A_N | 0.74 | 0.13 |
| MN3 | pass | N_XN | B_N | A | 0.74 | 0.13 |
| MP0 | restorer of N_X | N_X | N_XN | VDD | 0.20 | 0.13 |
| MP1 | restorer of N_XN | N_XN | N_X | VDD | 0.20 | 0.13 |
| MN4 | output inverter | X | N_X | VSS | 0.74 | 0.13 |
| MP2 | output inverter | X | N_X | VDD | 1.12 | 0.13 |
| MN5 | output inverter | X_N | N_XN | VSS | 0.74 | 0.13 |
| MP3 | output inverter | X_N | N_XN | VDD | 1.12 | 0.13 |

We chose the sizes as follows.

- The pass devices match the 0.74 um pull-down of the `sg13g2_inv_1` that drives a pass source, so the write path is two equal devices in series.
- The restorers are 0.20 um at the minimum length. The sweep below shows that 0.15 um gains only 9 mV of static margin and restores no faster, while 0.30 um restores 50 ps sooner but gives up 80 mV of margin and would feed more fight current into a shared driver. We kept clear of the 0.15 um minimum, which is also the edge of the model's width range. A longer restorer was not needed.
- The output inverters copy `sg13g2_inv_1` (0.74 um and 1.12 um), so X and X_N drive like the kit's smallest inverter. Every width is within the template's 1.10 um nMOS and 1.36 um pMOS finger limits.

## Bench

The bench is in benches/xor2_cpl_1/. Four plain ngspice decks (vm.sp, levels.sp, fight.sp and write.sp) share drivers.spice, and run.py writes the corner, cell and case includes into each run folder, copies the kit's .spiceinit beside the deck and runs ngspice with `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2` and `set num_threads=1`. The cell netlist is generated from the CDL, so the bench always simulates the committed schematic.

| corner | models | VDD | temperature |
|---|---|---|---|
| slow | mos_ss | 1.08 V | 125 C |
| cold | mos_ss | 1.08 V | -40 C |
| sf_hot | mos_sf | 1.08 V | 125 C |
| sf_cold | mos_sf | 1.08 V | -40 C |

- Every input pin is driven by a `sg13g2_inv_1` from an ideal 100 ps ramp. We run two driver arrangements. In `chain` the complement rails are made from the true rails by a further inv_1, as at a block input, so A_N lags A and B_N lags B. In `pair` both rails of a pair come from their own inv_1 at the same time, as from the output pair of a previous dual-rail cell.
- Each output drives two `sg13g2_inv_1` inputs.
- We simulate every single-input change, four of A and four of B. Each of them pulls one internal node from a restored high to low through one pass device. run.py finds the fought node, its pass device, the pass source and the restorer by switch-level evaluation of the CDL.
- The switching level Vm is the point where the output inverter's input equals its output, from a DC sweep at each corner.

### Mismatch offsets

Mismatch is applied as a series DC source in the gate of each device that fights. The pass device gets -3 sigma (weaker), the restorer on the fought node gets -3 sigma (a lower gate, so stronger), and the inv_1 driving the falling pass source gets -3 sigma on its pull-down only. For this we use a copy of the kit's inv_1 with its two device lines unchanged and the offset source added in the nMOS gate.

The kit's mismatch model (sg13g2_moslv_mod_mismatch.lib) gives each device `delvto = agauss(0, delvto_mm / sqrt(m*l*w*1e12), 1)`, with `sg13g2_lv_nmos_delvto_mm = 0.0039` and `sg13g2_lv_pmos_delvto_mm = 0.0022` from sg13g2_moslv_mismatch.lib, whose comment states that the values are one sigma. With W and L in um this is sigma(Vth) = delvto_mm / sqrt(m W L), a Pelgrom coefficient of 3.9 mV um for nMOS and 2.2 mV um for pMOS. sg13g2_moslv_stat.lib holds only the global process spread, which the corners already cover.

| device | W / L (um) | sigma Vth (mV) | offset (mV) |
|---|---|---|---|
| pass nMOS | 0.74 / 0.13 | 12.57 | -37.7 |
| restorer pMOS | 0.20 / 0.13 | 13.64 | -40.9 |
| inv_1 pull-down | 0.74 / 0.13 | 12.57 | -37.7 |

In the width sweep the restorer offset follows the swept width. We did not apply the model's mobility mismatch (`factuo`, 1.6 % for the pass device and 2.0 % for the restorer at one sigma) or its 4 nm and 2 nm width and length mismatch.

## Pass gates and pass nodes

The pass gates are B and B_N, which are input pins. N_X and N_XN are the only nMOS-only pass nodes, and each drives only an output inverter and the other node's restorer.

| pass node | channel connections | gate loads |
|---|---|---|
| N_X | MN0, MN1, MP0 | MN4 and MP2 (output inverter to X), MP1 (restorer of N_XN) |
| N_XN | MN2, MN3, MP1 | MN5 and MP3 (output inverter to X_N), MP0 (restorer of N_X) |

levels.sp takes the operating point of each of the four input vectors through the inv_1 drivers (chain arrangement) with the output loads in place. The table gives the lowest and highest level of each net over the four vectors. The pass gates swing rail to rail at every corner, and the restored pass nodes reach VDD once settled. X equals A xor B and X_N its complement in all 16 cases.

| net | role | slow (V) | cold (V) | sf_hot (V) | sf_cold (V) |
|---|---|---|---|---|---|
| B | pass gate | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 |
| B_N | pass gate | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 |
| A | pass source | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 |
| A_N | pass source | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 |
| N_X | pass node | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 |
| N_XN | pass node | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 | 0.0000 / 1.0800 |

The largest deviation from a rail in the logs is 13.5 uV (a low pass node at sf_hot).

## Write margin

We give two figures for each corner.

- The static margin is Vm less the DC level of the fought node when its restorer is held fully on (fight.sp ties the restorer's gate to VSS through its offset source). The other node then gives no help, so this is the worse bound, and it must be positive.
- The transient write (write.sp) must pull the fought node below Vm and leave X and X_N within 10 % of their new rails within 10 ns of the input edge. Its margin is Vm less the lowest level the node reaches. Both driver arrangements are run and the worse is kept.

Results with 0.20 um restorers and the 3 sigma offsets:

| corner | Vm (V) | static fight level (V) | static margin (V) | transient margin (V) | all 16 writes flip | worst delay to Vm (ps) | worst restore to 0.9 VDD (ps) |
|---|---|---|---|---|---|---|---|
| slow | 0.545 | 0.100 | +0.445 | +0.545 | yes | 67 | 340 |
| cold | 0.542 | 0.091 | +0.451 | +0.542 | yes | 70 | 324 |
| sf_hot | 0.581 | 0.154 | +0.427 | +0.581 | yes | 57 | 247 |
| sf_cold | 0.579 | 0.145 | +0.433 | +0.579 | yes | 58 | 238 |

The delay runs from the pin that starts the write (the falling pass source, or the rising gate of the pass device) crossing VDD/2 to the fought node crossing Vm. The restore time runs from the same point to the other node reaching 0.9 VDD. sf_hot gives the least static margin. Without the offsets (`--sigmas 0`) the static fight level at sf_hot is 0.125 V, so the offsets cost 29 mV there, and the worst delay to Vm falls from 70 ps to 60 ps.

In every transient write the fought node falls to the driver's low level, so the transient margin is Vm itself. The write is easy because the other node rises through its own pass device to about VDD less an nMOS threshold, which starves the fought restorer of gate drive before MP1 takes over. The static margin is the figure that moves with the sizes.

## Restorer width sweep

Both restorers were swept together, with their offset recomputed for each width. Every other device keeps its size.

| restorer W (um) | static margin, least over corners (V) | transient write flips everywhere | worst delay to Vm (ps) | worst restore to 0.9 VDD (ps) |
|---|---|---|---|---|
| 0.15 | +0.436 | yes | 69 | 344 |
| 0.20 | +0.427 | yes | 70 | 340 |
| 0.25 | +0.394 | yes | 72 | 305 |
| 0.30 | +0.347 | yes | 75 | 287 |
| 0.40 | +0.206 | yes | 82 | 262 |
| 0.50 | -0.031 | yes | 89 | 245 |
| 0.75 | -0.256 | yes | 108 | 234 |
| 1.00 | -0.330 | yes | 126 | 241 |
| 1.50 | -0.404 | yes | 167 | 275 |
| 2.00 | -0.440 | yes | 223 | 323 |
| 3.00 | -0.474 | yes | 382 | 488 |
| 4.00 | -0.491 | yes | 609 | 718 |
| 6.00 | -0.507 | yes | 1305 | 1419 |
| 10.00 | -0.519 | yes | 3980 | 4101 |
| 20.00 | -0.527 | yes | 6670 | 6923 |
| 40.00 | -0.529 | yes | 4607 | 5035 |

A bisection on the 10 nm grid puts the largest restorer whose static fight level stays below Vm at every corner at 0.48 um, which is 2.4 times the chosen 0.20 um. The transient write flipped at every width we tried, up to 40 um, so the flip alone sets no limit within reach. A wide restorer costs delay instead, and the worst delay passes 1 ns at about 5 um. The rows above 1.36 um are single fingers wider than the template allows and stand only for the trend.

## Fan-out on one driver

One inv_1 drives the A pin of N cells and one drives their A_N pin, with B high in every cell, so every cell's restorer fights the same driver. We write A falling (N_X fought through MN0) and A rising (N_XN fought through MN2), in both driver arrangements, at every corner. The watched cell carries the 3 sigma offsets of its own fight, and so does the driver's pull-down. The copies were run three ways.

| copies | largest N that flips at every corner |
|---|---|
| with the watched cell's offsets (pass device weaker, restorer stronger) | 31 |
| without offsets | 28 |
| with the pass device and the restorer both stronger | 22 |

A copy with a weaker pass device feeds less restorer current into the shared pin, so the watched cell's offsets are not the worst case for the copies. The worst for the driver is a copy whose pass device and restorer are both stronger, and that case gives N = 22. This puts 3 sigma on every copy at once, which is pessimistic for 21 independent cells.

Worst time from the driver's input edge to the fought node at Vm, in ps, copies in the worst mode:

| cells | slow chain | slow pair | cold chain | cold pair | sf_hot chain | sf_hot pair | sf_cold chain | sf_cold pair |
|---|---|---|---|---|---|---|---|---|
| 1 | 174 | 94 | 176 | 98 | 139 | 86 | 142 | 89 |
| 2 | 247 | 132 | 248 | 137 | 198 | 120 | 201 | 126 |
| 4 | 402 | 218 | 398 | 225 | 328 | 202 | 329 | 210 |
| 8 | 1004 | 407 | 1002 | 411 | 860 | 391 | 840 | 401 |
| 16 | 4199 | 837 | 3689 | 813 | 3052 | 857 | 2559 | 841 |
| 22 | 8889 | 1199 | 6795 | 1137 | 5888 | 1256 | 4307 | 1203 |
| 23 | no flip | 1262 | 7401 | 1193 | 6499 | 1326 | 4634 | 1267 |

The limit comes from the slow corner in the chain arrangement. There the restorer currents hold A close to the switching level of the inv_1 that makes A_N, so A_N and the other nodes rise slowly and the flip completes only after several nanoseconds. At 23 cells the fought node is still falling at the end of the window (0.567 V against a Vm of 0.545 V), and with a 100 ns window the same case flips 10.0 ns after the driver's input edge. N = 22 is therefore the largest fan-out that flips within the 10 ns window at every corner. Beyond it the write is late rather than lost. The delay is already 1 ns at N = 8, so a Liberty limit that also bounds the delay will be lower.

## Extracted netlist

run.py takes the netlist that `signoff extract` writes in place of the CDL with `--netlist build/extracted/xor2_cpl_1.spice`. Each extracted device is matched to its schematic device by its kind, gate net and channel nets, and gets the same gate offset source, so the fights are the same as above. The output inverter that sets Vm stays the schematic one. The netlist has the wire resistance and capacitance of the 13-site layout (parasitics = "rc").

| corner | static fight level (V) | static margin (V) | all 16 transient writes flip | worst delay to Vm (ps) | worst restore to 0.9 VDD (ps) |
|---|---|---|---|---|---|
| slow | 0.101 | +0.444 | yes | 88 | 424 |
| cold | 0.092 | +0.450 | yes | 92 | 411 |
| sf_hot | 0.155 | +0.426 | yes | 72 | 318 |
| sf_cold | 0.147 | +0.432 | yes | 75 | 295 |

The static margin moves by 1 mV against the schematic. The write is 20 to 30 % slower with the wiring parasitics. The pass gates again swing rail to rail and X is A xor B at every corner.

The fan-out falls to 20. With 22 copies every corner but slow flips in every copy mode, and at slow the worst mode (copies with both devices stronger, chain arrangement) flips at 20 cells after 8.5 ns and not at 21 within the 10 ns window.

| cells, slow, worst copy mode | chain (ps) | pair (ps) |
|---|---|---|
| 16 | 5180 | 1100 |
| 20 | 8541 | 1405 |
| 21 | no flip | 1482 |

## Commands and run folders

Every command runs from the repository root. run.py reuses a run folder whose inputs and log are unchanged, and `--fresh` runs every deck again. Each command also writes its tables to build/bench/xor2_cpl_1/report_PARTS.md (report_all.md for the whole run). The whole run with `--fresh` took 21 minutes on 8 cores, nearly all of it in the fan-out search.

| figures | command | run folders under build/bench/xor2_cpl_1/CORNER/ |
|---|---|---|
| pass devices and pass nodes | `python3 benches/xor2_cpl_1/run.py structure` | none (reads the CDL) |
| gate levels | `python3 benches/xor2_cpl_1/run.py levels` | `levels_aAbB/` |
| Vm, static and transient margin | `python3 benches/xor2_cpl_1/run.py margin` | `vm/`, `fight_CASE/`, `write_CASE_chain/`, `write_CASE_pair/` |
| restorer sweep and limit | `python3 benches/xor2_cpl_1/run.py sweep` | `sweep/wW/` with the same folders inside |
| fan-out | `python3 benches/xor2_cpl_1/run.py fanout` | `fanout/MODE/write_CASE_DRIVERS_nN/` (no `_nN` for one cell) |
| everything above | `python3 benches/xor2_cpl_1/run.py` | all of the above |
| static fight without offsets | `python3 benches/xor2_cpl_1/run.py margin --sigmas 0` | `sigma0/` with the margin folders inside |
| 23 cells in a 100 ns window | `python3 benches/xor2_cpl_1/run.py fanout --window 100 --fanout-counts 23 --corner slow` | `window100/fanout/MODE/` |

CASE is `afall_b1`, `arise_b1`, `afall_b0`, `arise_b0`, `brise_a0`, `bfall_a0`, `brise_a1` or `bfall_a1`, named after the input that changes and the level of the other input. MODE is `fight`, `nominal` or `load`, in the order of the fan-out table above.

## Open points

- The offsets cover threshold mismatch only, and Vm is taken without mismatch in the output inverter. Both are small against a static margin of 0.43 V.
- The fan-out figure (22 on the schematic, 20 on the extracted netlist) depends on the 10 ns window and on putting 3 sigma on every copy. The part that sets the Liberty limit should choose a delay bound and read N from the table above.
