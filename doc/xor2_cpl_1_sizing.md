# xor2_cpl_1 sizing

xor2_cpl_1 is a CPL XOR with dual-rail inputs and outputs. Four nMOS pass devices steer the input rails onto two internal nodes, a cross-coupled pair of small pMOS devices restores their high level, and an inverter on each node drives the outputs. N_X takes A when B is high and A_N when B is low, so it carries A xnor B and X = A xor B. N_XN takes the other rail in each case, so X_N is the complement of X.

The schematic is cells/xor2_cpl_1/xor2_cpl_1.cdl, with the port order `A A_N B B_N X X_N VDD VSS`.

## Devices

Every device is `sg13_lv_nmos` or `sg13_lv_pmos` with one finger in the schematic, nMOS bodies on VSS and pMOS bodies on VDD.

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

Only the restorer width comes from the write-margin bench. The other sizes were taken from the kit.

- The pass devices match the 0.74 um pull-down of the `sg13g2_inv_1` that drives a pass source, so the write path is two equal devices in series.
- The output inverters copy `sg13g2_inv_1` (0.74 um and 1.12 um), so X and X_N drive like the kit's smallest inverter. Both are single fingers, which the template's device bands allow up to 0.96 um nMOS and 1.24 um pMOS.
- The restorers are 0.20 um at the minimum length. The sweep below shows that 0.15 um gains almost no static margin, while 0.30 um restores sooner but gives up about 80 mV of margin and feeds more fight current into a shared driver. We kept clear of the 0.15 um minimum, which is also the edge of the model's width range.

## Bench

The write-margin bench is benches/write_margin, one bench for every ratioed cell. It reads the pins, rail pairs and function from the cell's description and the pass network from its CDL, and finds the pass devices, the pass nodes, their restorers and the output inverters by their connections. Four plain ngspice decks (vm.sp, levels.sp, fight.sp and write.sp) include the netlists that run.py writes into each run folder, beside a copy of the kit's .spiceinit, and every run has `set num_threads=1`.

| corner | models | VDD | temperature |
|---|---|---|---|
| slow | mos_ss | 1.08 V | 125 C |
| cold | mos_ss | 1.08 V | -40 C |
| sf_hot | mos_sf | 1.08 V | 125 C |
| sf_cold | mos_sf | 1.08 V | -40 C |

- Every input pin is driven by a `sg13g2_inv_1` from an ideal 100 ps ramp. In the `chain` arrangement the complement rails are made from the true rails by a further inv_1, as at a block input, so A_N lags A. In the `pair` arrangement both rails of a pair come from their own inv_1 at the same time, as from the output pair of a previous dual-rail cell.
- Each output drives two `sg13g2_inv_1` inputs.
- Every single-input change is simulated, four of A and four of B. Each pulls one internal node from a restored high to low through one pass device. The fought node, its pass device, the pass source and the restorer come from a switch-level evaluation of the CDL.
- The switching level Vm is the point where the output inverter's input equals its output, from a DC sweep at each corner.

### Mismatch offsets

Mismatch is applied as a series DC source in the gate of each device that fights. The pass device gets -3 sigma (weaker) and the restorer on the fought node gets -3 sigma (a lower gate, so stronger). The inv_1 that pulls the pass source low gets 3 sigma on its pull-down, and the inv_1 on the other rail of the same pair gets 3 sigma on its pull-up, both in the weaker direction, because at a large fan-out the write completes only as that rail turns the restorers off. For this we use a copy of the kit's inv_1 with its two device lines unchanged and an offset source in each gate.

The kit's mismatch model (sg13g2_moslv_mod_mismatch.lib) gives each device `delvto = agauss(0, delvto_mm / sqrt(m*l*w*1e12), 1)`, with `sg13g2_lv_nmos_delvto_mm = 0.0039` and `sg13g2_lv_pmos_delvto_mm = 0.0022` from sg13g2_moslv_mismatch.lib, whose comment states that the values are one sigma. With W and L in um this is sigma(Vth) = delvto_mm / sqrt(m W L).

| device | W / L (um) | sigma Vth (mV) | offset (mV) |
|---|---|---|---|
| pass nMOS | 0.74 / 0.13 | 12.57 | -37.7 |
| restorer pMOS | 0.20 / 0.13 | 13.64 | -40.9 |
| inv_1 pull-down | 0.74 / 0.13 | 12.57 | -37.7 |
| inv_1 pull-up | 1.12 / 0.13 | 5.77 | +17.3 |

In the width sweep the restorer offset follows the swept width. We did not apply the model's mobility mismatch or its width and length mismatch.

## Pass gates and pass nodes

The pass gates are B and B_N, which are input pins. N_X and N_XN are the only pass nodes, and each drives only an output inverter and the other node's restorer. levels.sp takes the operating point of each of the four input vectors through the inv_1 drivers (chain arrangement) with the output loads in place. At every corner the pass gates and both pass nodes settle within 1 % of their rail and X and X_N within 10 %, as the function says. The lowest and highest levels read 0.0000 V and 1.0800 V for every one of these nets.

## Write margin

We give two figures for each corner.

- The static margin is Vm less the DC level of the fought node when its restorer is held fully on (fight.sp ties the restorer's gate to VSS through its offset source). The other node then gives no help, so this is the worse bound, and it must be positive.
- The transient write (write.sp) must pull the fought node below Vm and leave X and X_N within 10 % of their new rails within 10 ns of the input edge, and the time from the driver's input at 50 % to the fought node at Vm must stay within the kit's max_transition of 2.507 ns (`default_max_transition` of the kit's slow library). Both driver arrangements are run and the worse is kept.

Results on the schematic with 0.20 um restorers and the 3 sigma offsets:

| corner | Vm (V) | static fight level (V) | static margin (V) | all 16 writes flip | worst write, driver input to Vm (ps) | worst delay, pin to Vm (ps) | worst restore to 0.9 VDD (ps) |
|---|---|---|---|---|---|---|---|
| slow | 0.545 | 0.100 | +0.445 | yes | 178 | 67 | 340 |
| cold | 0.542 | 0.091 | +0.451 | yes | 181 | 70 | 324 |
| sf_hot | 0.581 | 0.154 | +0.427 | yes | 142 | 57 | 247 |
| sf_cold | 0.579 | 0.145 | +0.433 | yes | 145 | 58 | 238 |

The pin delay runs from the pin that starts the write (the falling pass source, or the rising gate of the pass device) crossing VDD/2 to the fought node crossing Vm. The restore time runs from the same point to the other node reaching 0.9 VDD. sf_hot gives the least static margin. In every write the fought node falls to the driver's low level, because the other node rises through its own pass device to about VDD less an nMOS threshold and starves the fought restorer of gate drive. The static margin is the figure that moves with the sizes.

## Restorer width sweep

Both restorers were swept together on the schematic, with their offset recomputed for each width. Every other device keeps its size. The delay runs from the pin to the fought node at Vm.

| restorer W (um) | static margin, least over corners (V) | every write flips | worst delay, pin to Vm (ps) | worst restore to 0.9 VDD (ps) |
|---|---|---|---|---|
| 0.15 | +0.436 | yes | 69 | 344 |
| 0.20 | +0.427 | yes | 70 | 340 |
| 0.25 | +0.394 | yes | 72 | 305 |
| 0.30 | +0.347 | yes | 75 | 287 |
| 0.40 | +0.206 | yes | 82 | 262 |
| 0.50 | -0.031 | yes | 90 | 246 |
| 0.75 | -0.256 | yes | 108 | 235 |
| 1.00 | -0.330 | yes | 127 | 242 |
| 1.50 | -0.404 | yes | 167 | 276 |
| 2.00 | -0.440 | yes | 223 | 323 |
| 3.00 | -0.474 | yes | 382 | 488 |
| 4.00 | -0.491 | yes | 610 | 719 |
| 6.00 | -0.507 | yes | 1306 | 1420 |
| 10.00 | -0.519 | yes | 3981 | 4102 |
| 20.00 | -0.527 | yes | 6672 | 6925 |
| 40.00 | -0.529 | yes | 4609 | 5037 |

A bisection on the 10 nm grid puts the largest restorer whose static margin stays positive at every corner at 0.48 um, 2.4 times the chosen 0.20 um. The transient write flipped at every width we tried, up to 40 um, so the flip alone sets no limit within reach. A wide restorer costs delay instead, and the worst delay passes 1 ns at about 5 um. The rows above 1.24 um are single fingers wider than the template allows and stand only for the trend.

## Layout

The cell is 12 sites (5.76 um) wide. The inverter on N_X stands at the left end and the inverter on N_XN at the right end, with the two pass pairs between them, so that each inner node reaches its own inverter without crossing the other. Each pass pair is one strip of Activ (N_X A N_XN, then N_X A_N N_XN) with the B gates outside and the B_N gates inside, so that each pair of gates is joined by its own poly bar above the chains. The strips are drawn with the template's `strip`, from layers with the PCells' rule values, because the inner columns of the left pair carry only their upper contact. That leaves room for a Metal1 strap along the bottom of the pair, which joins the two N_X drains. A Metal1 bar above the chains joins the two N_XN drains. The restorers stand over the left pair. The inverters and restorers are the SG13_dev PCells.

### Inner nodes in Metal1 against poly

The first release joined each inner node's drains through GatPoly (N_X ran 3.55 um at y = 2.08 um, then 1.66 um at y = 1.77 um) in a 13-site cell with both inverters at the right end. We drew the layout above to join the drains in Metal1 and compared the two. Each was extracted by `signoff extract` (parasitics = "rc"), and the figures come from `run.py structure margin --cell xor2_cpl_1 --netlist NETLIST` on its netlist. The wiring capacitance of a net sums every extracted capacitor on it, so a capacitor between the two inner nodes counts for both. The times are the slow-corner worsts of the margin part.

| layout | width (sites) | N_X wiring (fF) | N_XN wiring (fF) | cell wiring (fF) | write, driver input to Vm (ps) | pin to Vm (ps) | restore (ps) |
|---|---|---|---|---|---|---|---|
| poly joins (commit d977a88) | 13 | 2.289 | 2.454 | 6.939 | 196 | 88 | 424 |
| Metal1, first placement | 13 | 2.567 | 2.351 | 6.846 | 197 | 91 | 413 |
| Metal1, kept | 12 | 2.308 | 2.406 | 6.340 | 197 | 90 | 406 |
| schematic | | | | | 178 | 67 | 340 |

The Metal1 joins leave the inner nodes where the poly joins had them. The drains of each node are about 2 um apart in both layouts, and the Metal1 paths to the restorers and inverters are no shorter than the poly ones, so the wiring stays the same. In the first placement, which is not committed, MP1 stood over the right pair, with a riser from the N_X drain of that pair to its gate, and the B and B_N pins were 0.72 um wide. It came out 0.28 fF worse on N_X. Moving MP1 over the left pair took off the riser, and 0.50 um pins closed the gap between the pairs by 0.22 um, which saved a site. We keep the 12-site Metal1 layout. Its write from the driver's input is within 1 ps of the poly layout's and its delay from the pin within 2 ps, and the cell is one site (8 %) narrower with 0.6 fF less wiring.

The wiring accounts for the whole gap to the schematic. With the wiring capacitors removed from either extracted netlist (the resistors kept), the margin part gives 157 ps, 56 to 57 ps and 257 ps at slow, faster than the schematic. Of N_X's 2.31 fF, 1.19 fF is to the substrate and the well (VSS and VDD), and of N_XN's 2.41 fF, 0.78 fF. Most of the rest is to the neighbouring input wires and to the other inner node (0.38 fF).

## Extracted netlist

The bench takes the netlist that `signoff extract` writes in place of the CDL (`--netlist build/extracted/xor2_cpl_1.spice`). Each extracted device is matched to its schematic device by its kind, gate net and channel nets, and gets the same gate offset source. The output inverter that sets Vm stays the schematic one. The netlist has the wire resistance and capacitance of the 12-site layout (parasitics = "rc"), and the structure part lists the wiring capacitance of every net.

| corner | static fight level (V) | static margin (V) | all 16 writes flip | worst write, driver input to Vm (ps) | worst delay, pin to Vm (ps) | worst restore to 0.9 VDD (ps) |
|---|---|---|---|---|---|---|
| slow | 0.101 | +0.444 | yes | 197 | 90 | 406 |
| cold | 0.092 | +0.450 | yes | 200 | 94 | 394 |
| sf_hot | 0.156 | +0.426 | yes | 157 | 73 | 302 |
| sf_cold | 0.147 | +0.432 | yes | 161 | 77 | 288 |

The static margin moves by 1 mV against the schematic. With the wiring parasitics the write from the driver's input is 11 % slower at slow, the delay from the pin 34 % and the restore 19 %.

## Fan-out on one driver

One inv_1 drives the A pin of N cells and one drives their A_N pin, with B high in every cell, so every cell's restorer fights the same driver. The search writes A falling (N_X fought through MN0) and A rising (N_XN fought through MN2), in both driver arrangements, at every corner, on the extracted netlist. The watched cell carries the 3 sigma offsets of its own fight, and every copy has its pass device and its restorer both 3 sigma stronger. Of the three copy modes that the first search tried on the schematic (this one, the watched cell's offsets, and none), this one gave the lowest limit. This puts 3 sigma on every copy at once, which is pessimistic for independent cells.

The fan-out limit is the largest count up to which every write flips and passes Vm within the kit's max_transition of 2.507 ns at every corner, and every delay from the driver's input to the cell's output at the slow corner is within 10 % of the delay that STA gives for the same net. We search it with two drivers, an inv_1 and the cell's own output (see below), and the lower count stands. For xor2_cpl_1 the inv_1 allows 2 cells and the cell's own output allows 8 or more, so the limit is 2. Before the fall capacitance of A and A_N was lowered ("Characterisation", section Pass-fed pins), the counts were 4 and 1 and the limit was 1. The cell's description states it (`[fanout] limit`, the one place the figure is written), and signoff's spec rows check the write at that count.

Each entry below gives whether every write flips, the worst time from the driver's input at 50 % to the fought node at Vm, and the worst time from the same point to the output (X or X_N) at 50 %. The driver's input is an ideal 100 ps ramp (60 ps from 20 % to 80 %). The net holds the inv_1's output and N pins, and in the chain arrangement also the input of the inv_1 that makes A_N. A time marked late is past 2.507 ns.

| cells | slow | cold | sf_hot | sf_cold |
|---|---|---|---|---|
| 1 | yes / 193 / 377 | yes / 195 / 416 | yes / 153 / 297 | yes / 157 / 321 |
| 2 | yes / 281 / 475 | yes / 283 / 520 | yes / 224 / 375 | yes / 228 / 407 |
| 3 | yes / 375 / 575 | yes / 375 / 626 | yes / 300 / 456 | yes / 304 / 495 |
| 4 | yes / 470 / 687 | yes / 469 / 733 | yes / 380 / 560 | yes / 391 / 599 |
| 5 | yes / 584 / 866 | yes / 620 / 922 | yes / 512 / 700 | yes / 531 / 745 |
| 6 | yes / 795 / 1087 | yes / 840 / 1153 | yes / 678 / 867 | yes / 695 / 915 |
| 7 | yes / 1055 / 1354 | yes / 1103 / 1428 | yes / 873 / 1061 | yes / 881 / 1107 |
| 8 | yes / 1364 / 1668 | yes / 1410 / 1745 | yes / 1094 / 1281 | yes / 1087 / 1318 |
| 16 | yes / 5779 late / 6116 | yes / 5325 late / 5732 | yes / 3904 late / 4067 | yes / 3339 late / 3606 |

Every write in the table flips, and up to 8 cells every write passes Vm within 2.507 ns. The flip and the bound therefore leave the limit to the delay.

### Delay against STA

benches/write_margin/sta.py writes the bench's net as a Verilog netlist, with the bench's instance and net names, and OpenSTA 3.1.0 times it with the kit's slow library and our slow Liberty. X and X_N of the watched cell are also output ports, which add no load, so that each is a path endpoint. B and B_N are held by case analysis at the inputs of their inv_1, so only the arcs whose `when` condition holds with B high are timed. Each switching driver input gets a transition of 60 ps. STA's delay of a write is its latest arrival at the outputs that change, from the edge of the driver's input that makes the write. In the pair arrangement both driver inputs switch at time zero. The bench's delay is the time from the driver's input at 50 % to the later of X and X_N at 50 %.

The comparison is made at the slow corner only, because our Liberty exists at typ and slow and slow is the only write-margin corner among them. A write is within the limit when the two delays differ by no more than 10 % of STA's, in either direction. Each entry gives STA's delay, the transistor-level delay (both in ps) and the error of the latter, against our library as it stands, with the fall capacitance of A and A_N at their charge over swing over 1.30.

| cells | chain, A falls | chain, A rises | pair, A falls | pair, A rises |
|---|---|---|---|---|
| 1 | 360 / 339 / -5.7 % | 362 / 377 / +4.3 % | 282 / 299 / +6.0 % | 283 / 301 / +6.3 % |
| 2 | 444 / 429 / -3.4 % | 446 / 475 / +6.7 % | 326 / 358 / +9.8 % | 329 / 361 / +9.9 % |
| 3 | 530 / 544 / +2.6 % | 536 / 575 / +7.3 % | 371 / 420 / +13.1 % | 376 / 425 / +13.1 % |
| 4 | 619 / 687 / +11.0 % | 621 / 673 / +8.3 % | 414 / 483 / +16.7 % | 420 / 490 / +16.7 % |
| 5 | 707 / 866 / +22.5 % | 706 / 770 / +9.0 % | 456 / 546 / +19.9 % | 463 / 556 / +20.0 % |
| 6 | 790 / 1087 / +37.5 % | 789 / 864 / +9.6 % | 498 / 610 / +22.6 % | 507 / 622 / +22.8 % |
| 7 | 875 / 1354 / +54.7 % | 872 / 957 / +9.8 % | 540 / 673 / +24.8 % | 550 / 688 / +25.1 % |
| 8 | 961 / 1668 / +73.6 % | 956 / 1047 / +9.5 % | 582 / 737 / +26.6 % | 594 / 755 / +27.1 % |
| 16 | 1610 / 6116 / +279.9 % | 1598 / 1846 / +15.6 % | 899 / 1223 / +36.1 % | 923 / 1277 / +38.4 % |

The binding writes are in the pair arrangement, which pass 10 % at 3 cells. STA adds about 45 ps for each cell there, and the transistor level about 60 ps. The lower fall capacitance took about 13 ps a cell off STA's delay in both arrangements, so the pair arrangement, within 2.5 % at 3 cells before, now binds, and the falling write in the chain arrangement, 9.2 % faster than STA at 1 cell before, is now within 6 %. From 4 cells the falling write in the chain arrangement grows fastest, by 180 ps to 310 ps a cell, because the restorer currents hold A near the switching level of the inv_1 that makes A_N, and the write completes only as A_N and then N_XN rise and turn the restorers off, which the Liberty, characterised on one cell, does not hold.

With the library before the change (sha256 beginning c4be553e, fall capacitance 9.27 fF on A at slow), the same runs gave the inv_1 count of 4, with the falling write in the chain arrangement 9.2 % and 9.0 % faster than STA at 1 and 2 cells and 11.6 % slower at 5 cells. `--against-sta` with a copy of that library reproduces those columns to the picosecond.

A pass-fed pin carries a fanout_load of 7 / N rounded down to three decimals, 3.500 at the stated N = 2. In OpenSTA 3.1.0 N such pins fit on one driver beside the inv_1 that makes the complement rail, whose fanout_load is the kit's default of 1, and N + 1 pins are flagged against the kit's max_fanout of 8. `test_max_fanout_of_pass_fed_pins` runs this for every N from 1 to 6 on three nets: the chain net (an inv_1 driving A of N cells and the complement inv_1), the pair net (an inv_1 driving A_N alone) and a carry-like net (X of another xor2_cpl_1 driving A, where the limit comes from our library's `default_max_fanout` of 8). The earlier rule of 8 / N gave the chain net a fanout of 9 against 8 at the stated N.

The figures come from the search against STA and from a run of every count up to 8 (section Commands and run folders), both on the extracted netlist and against build/lib/trpass_slow_1p08V_125C.lib as `trpass char` wrote it with the lowered fall capacitance (sha256 beginning 40726bfe, which differs from the published library only in the fanout_load of 3.500 that follows the new limit). The search gave the inv_1 count of 2 and the rows for 1, 2, 3, 4, 8 and 16 cells.

### The cell's own output as the driver

In a ripple adder the pass sources of a stage are driven by the outputs of the stage before, so the search also runs with a copy of the cell as the driver (`--fanout-driver cell`). The driving copy, XDRV, runs without offsets, and its X and X_N drive A and A_N of N cells. Its own inputs come from inv_1 drivers in the chain arrangement, with B held high. The inv_1 on its A switches from an ideal 100 ps ramp (60 ps from 20 % to 80 %), and the times run from that ramp at 50 %, so they include the inv_1 and the driving copy. The copies and their offsets are as above.

| cells | slow | cold | sf_hot | sf_cold |
|---|---|---|---|---|
| 1 | yes / 428 / 611 | yes / 460 / 681 | yes / 334 / 476 | yes / 353 / 518 |
| 2 | yes / 485 / 676 | yes / 515 / 750 | yes / 381 / 531 | yes / 400 / 577 |
| 3 | yes / 535 / 734 | yes / 565 / 813 | yes / 426 / 581 | yes / 445 / 633 |
| 4 | yes / 583 / 788 | yes / 612 / 873 | yes / 471 / 629 | yes / 490 / 688 |
| 5 | yes / 630 / 839 | yes / 659 / 931 | yes / 516 / 676 | yes / 536 / 743 |
| 6 | yes / 677 / 889 | yes / 705 / 989 | yes / 563 / 723 | yes / 583 / 798 |
| 8 | yes / 772 / 988 | yes / 798 / 1103 | yes / 661 / 817 | yes / 680 / 909 |
| 16 | yes / 1204 / 1391 | yes / 1191 / 1567 | yes / 1131 / 1257 | yes / 1118 / 1374 |

Both rails of the pair come from the copy's outputs and switch close together (85 ps apart in the rising write at 2 cells at slow), as in the pair arrangement, so the restorers turn off early and every write passes Vm well within the bound up to 16 cells. The delay therefore sets the limit.

STA times the same net, with the driving copy and its inv_1 drivers in the netlist. B of the copy and B of every cell are held high by case analysis at the inputs of their inv_1 (drv_b_in and b_in), and the input of the copy's switching inv_1 (drv_a_in) gets a transition of 60 ps. The comparison is the one made for the inv_1 driver. Each entry gives STA's delay, the transistor-level delay (both in ps) and the error of the latter, first against our library as it stands and then against the library before the change of the fall capacitance.

| cells | A falls | A rises | A falls, earlier library | A rises, earlier library |
|---|---|---|---|---|
| 1 | 598 / 611 / +2.3 % | 598 / 567 / -5.0 % | 628 / 611 / -2.7 % | 629 / 567 / -9.8 % |
| 2 | 654 / 676 / +3.4 % | 657 / 634 / -3.5 % | 702 / 676 / -3.7 % | 707 / 634 / -10.3 % |
| 3 | 712 / 734 / +3.1 % | 717 / 694 / -3.2 % | 768 / 734 / -4.5 % | 774 / 694 / -10.3 % |
| 4 | 759 / 788 / +3.8 % | 764 / 750 / -1.9 % | 825 / 788 / -4.6 % | 833 / 750 / -10.0 % |
| 5 | 803 / 839 / +4.5 % | 810 / 804 / -0.7 % | 880 / 839 / -4.7 % | 890 / 804 / -9.7 % |
| 6 | 846 / 889 / +5.2 % | 854 / 857 / +0.3 % | 935 / 889 / -4.9 % | 947 / 857 / -9.5 % |
| 8 | 930 / 988 / +6.2 % | 942 / 962 / +2.2 % | 1039 / 988 / -4.9 % | 1053 / 962 / -8.7 % |
| 9 | 970 / 1037 / +6.9 % | 982 / 1015 / +3.3 % | | |

With the earlier library the rising write was 10.3 % faster than STA at 2 and 3 cells, so the cell's own output allowed 1 cell. With the lowered fall capacitance every count up to 9 is within 7 %, and the search stops at its cap of 8. The falling write at 16 cells is 11.2 % slower than STA.

With the earlier library, the error of the rising write was the difference of two larger ones. At 2 cells we ran the write at slow again with a measure on every net of the path, and read OpenSTA's path report for the same net:

| net | edge | STA (ps) | transistor (ps) |
|---|---|---|---|
| XDRV's A | falls | 91 | 55 |
| XDRV's A_N | rises | 160 | 130 |
| X1's A, XDRV's X | rises | 283 | 223 |
| X1's A_N, XDRV's X_N | falls | 454 | 308 |
| X1's X_N | rises | 613 | 534 |
| X1's X | falls | 707 | 634 |

Each time runs from drv_a_in at 50 % to the net at 50 %. STA's latest path runs through the falling X_N of the copy, which STA has 146 ps later than the transistor level. Part of that is the copy's A, which STA loads with the fall capacitance of our Liberty (9.27 fF, 12.2 fF on the net), so the inv_1 takes 91 ps where the transistor level takes 55 ps. X1 then takes 326 ps at transistor level from its A_N to X, against STA's 253 ps, and the two partly cancel.

OpenSTA 3.1.0 takes the slew at each output of the copy as the worst over all of the copy's arcs into it, including the arcs for B low, which case analysis disables. Our library's arcs for B low are as quick as those for B high, and with them removed no delay moves by more than 0.1 ps (`test_fanout_sta.py`). A library whose arcs for B low are slower would make STA slower here.

The run was `build/venv/bin/python benches/write_margin/run.py fanout --cell xor2_cpl_1 --netlist build/extracted/xor2_cpl_1.spice --fanout-driver cell --against-sta build/lib/trpass_slow_1p08V_125C.lib --runs build/bench/fanout_cell_sta --jobs 3`, against the library at sha256 beginning c4be553e. It took 2.6 min on 3 workers and ended with exit status 1, because the description still stated 4. The rows for 3, 5 and 6 cells come from the same command with `--fanout-counts 1,2,3,4,5,6,8`, which took 1.3 min and read the other counts from the run folders. With the description at 1, the search again read every result from the run folders and ended with exit status 0. The columns against the library as it stands come from the search `--fanout-driver cell --fanout-cap 8` against the library at sha256 beginning 40726bfe (4.2 min on 4 workers beside the inv_1 search, exit status 0), which reused those run folders and ran 9 and 16 cells, and from `--fanout-counts 1,2,3,4,5,6,8` against the same library.

An earlier run of the cell driver, without STA, timed from the copy's A pin and also put two inv_1 loads of the copy on each output of X1. Its table is replaced by the one above.

### A second calculation of the write time

`test_write_time_by_currents.py` compares the bench's time with an estimate from DC currents, at 3 cells in the chain arrangement at slow, on the schematic. The A net falls under the pull-down current of the driver's inv_1 less the current that each held-on restorer sends through its pass device into A, both from DC sweeps with the bench's offsets. The net's capacitance is the charge over swing of each piece on it from 1.08 V down to 0.288 V, the level of A at which the watched N_X reaches Vm (0.545 V).

| piece | charge (fC) | capacitance (fF) |
|---|---|---|
| watched cell's A pin | 2.19 | 2.76 |
| each copy's A pin (its X flips in the window) | 4.49 | 5.67 |
| the driver's output | 1.31 | 1.66 |
| the input of the inv_1 that makes A_N | 2.01 | 2.53 |
| the net at 3 cells | | 18.3 |

At 0.288 V the driver gives 102.5 uA and the three restorers take 74.7 uA of it. The integral of C dV / I from 1.08 V to 0.288 V gives 151 ps, and the driver's delay to its first pull-down current adds 39 ps, so the estimate is 190 ps against the bench's 243 ps, a ratio of 1.28. The test requires a ratio within a factor of 1.41 either way, so a factor of 2, or the time of the rising write in place of the falling one (a ratio of 1.70), fails it.

The agreement is partly a cancellation. The estimate leaves out the lag of N_X behind A, which slows the bench, and the rise of A_N, which speeds it up. With A_N held at 0 V the bench takes 336 ps, a ratio of 1.77. From about 5 cells the held-on restorers out-pull the driver before A reaches the end level (at 0.42 V for 8 cells), so the estimate has no finite answer, and the simulated write completes only as the inv_1 on A_N turns the restorers off. The test at 8 cells stays in as an expected failure and is listed on the pending list.

## In signoff

signoff runs the bench on its own extracted netlist (`run.py signoff`, a `[[bench]]` of signoff/trpass.toml) at the slow corner and at the project's own sf corner (mos_sf, 1.08 V), each at 125 C and -40 C. Each run prints the least static margin over the eight writes, whether both writes of the fan-out search flip in both arrangements at the stated limit, and the worst of their times from the driver's input to Vm. The spec rows hold these above 0 V, at 1 and within 2.507 ns. The transient window there ends at twice the bound, so a write later than 5 ns reads as no flip, which fails the row as a late write would. In `.ci/run` on a clean clone of commit 8fcf7fc, the spec check took 49 s on 8 cores, and on the 12-site layout (commit 7151765) 35 s. Run again alone with `/usr/bin/time`, it took 48 s and 179 s of CPU, 3.0 core-minutes: four runs of about 45 s, nearly all of it in the four fan-out transients at the stated limit. That is more than a sixth of the design's 10 core-minutes for the spec rows of six ratioed cells. With the limit by delay of 1 cell, run alone the same way, the spec check took 13 s and 41 s of CPU, 0.69 core-minutes. With the limit of 2 and the context rows of both cells beside it ("Characterisation", section Timing in context), run alone the same way at commit b45139c while a review shared the machine, the spec check took 39 s and 165 s of CPU, 2.8 core-minutes, and in `.ci/run` on a clean clone of that commit it took 55 s on 8 cores. Once the context bench also ran every arc with one inv_1 on each output, `.ci/run` on a clean clone of commit 1837b05 gave the spec check 92 s.

## Commands and run folders

Every command runs from the repository root, and each writes its tables and its run time to build/bench/write_margin/xor2_cpl_1/VARIANT/report_PARTS.md. run.py reuses a run folder whose inputs and log are unchanged, and `--fresh` runs every deck again. `make bench` runs the first line of the table below together with the fan-out search against STA on the extracted netlist, with the inv_1 driver only.

| figures | command |
|---|---|
| structure, levels and write margin | `python benches/write_margin/run.py structure levels margin --cell xor2_cpl_1` |
| the same on the extracted netlist | the same with `--netlist build/extracted/xor2_cpl_1.spice` |
| restorer sweep and limit | `python benches/write_margin/run.py sweep --cell xor2_cpl_1` |
| fan-out search on inv_1 | `python benches/write_margin/run.py fanout --cell xor2_cpl_1 --netlist build/extracted/xor2_cpl_1.spice` |
| fan-out search on inv_1 against STA | the fan-out search with `--against-sta build/lib/trpass_slow_1p08V_125C.lib` |
| fan-out search on the cell's own output against STA | the search against STA with `--fanout-driver cell` |

The figures above come from these runs on 8 cores, each with `--jobs` workers as given:

| run | time |
|---|---|
| structure, levels and margin on the schematic, 6 workers | 0.4 min |
| restorer sweep with `--fresh`, 7 workers | 5.9 min |
| structure, levels, margin and the fan-out search on inv_1, extracted, 6 workers | 6.1 min |
| fan-out search on inv_1 against STA, extracted, `--runs build/bench/fanout_sta`, 2 workers | 5.9 min |
| the same with `--fanout-counts 1,2,3,4,5,6,7,8`, 2 workers | 1.9 min |
| the search again after the library was written anew, 2 workers | 0.2 min |
| fan-out search on the cell's own output against STA, extracted, `--runs build/bench/fanout_cell_sta`, 3 workers | 2.6 min |
| the same with `--fanout-counts 1,2,3,4,5,6,8`, 3 workers | 1.3 min |
| the search on the cell's own output again with the description at 1, 3 workers | 0.1 min |
| margin on each netlist of the layout comparison, 4 to 8 workers | 0.3 to 0.5 min each |
| after the change of the fall capacitance: every count up to 8 on inv_1 against STA, `--fanout-counts 1,2,3,4,5,6,7,8`, 3 workers, beside other runs | 9.1 min |
| the same against a copy of the earlier library, reading the run folders | 0.2 min |
| every count on the cell's own output, `--fanout-counts 1,2,3,4,5,6,8`, against the earlier library, 2 workers | 4.4 min |
| the same against the lowered library, reading the run folders | 0.1 min |
| the search on inv_1 against the lowered library, 4 workers | 2.9 min |
| the search on the cell's own output, `--fanout-cap 8`, 4 workers | 4.2 min |

The search against STA first ran on an earlier write of the library, and its STA column matched the later run's to the picosecond. That first run ended with exit status 1, because the description still stated the interim limit of 10, and the search again, with the description at 4, ended with exit status 0. The two later runs read the ngspice results from the run folders, so the counts run simulated only the writes that the search had not run (3, 6 and 7 cells). The schematic runs and the sweep date from before the layout change, which leaves the schematic as it was. The extracted runs are on the 12-site layout and ended with exit status 0. The first inv_1 search, on the 13-site layout, ended with exit status 1, because the description then stated one cell more than the search found once the complement inverter carried its offset. The description was then lowered to the found limit, which the 12-site layout keeps.

## Open points

- The offsets cover threshold mismatch only, and Vm is taken without mismatch in the output inverter. Both are small against a static margin of 0.43 V.
- With an inv_1 driver in the pair arrangement the write at 2 cells, the stated limit, is 9.8 % and 9.9 % slower than STA, close to the bound, and the lowered fall capacitance made STA faster on every inv_1 net. The limit of 2 follows the rule as it stands.
