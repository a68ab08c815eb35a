# Characterisation

`trpass char` measures every cell on the netlist that `signoff extract` writes (build/extracted/CELL.spice, with RC parasitics), with ngspice 45, the kit's .spiceinit and cornerMOSlv.lib. It writes one whole Liberty library for each corner, holding every cell of the project.

| corner | models | VDD | temperature | library |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | lib/trpass_typ_1p20V_25C.lib |
| slow | mos_ss | 1.08 V | 125 C | lib/trpass_slow_1p08V_125C.lib |

## Runs

One ngspice process runs one rail pair, one side state and one edge of the pair's true pin, over the whole 7 by 7 grid in a `.control` loop. It measures every output and both pins of the pair from that run. A two-input cell therefore needs eight runs at each corner, whether it is single-rail or dual-rail. Each process runs with `set num_threads=1` in its own folder under build/char/CELL/CORNER/, beside copies of the netlist and the kit's .spiceinit. A thread pool starts one process per core that the command may use (the CPU affinity, so a run under `taskset` keeps to its cores).

- The inputs are straight ramps from rail to rail, lasting the 20 % to 80 % slew over 0.6. Both rails of a pair take the same ramp in opposite directions, and the other inputs are held at their side state.
- Both outputs of a pair carry the same load at each grid point.
- The time step follows the slew (a twentieth of the ramp, and at most a tenth of it or a hundredth of the window). Each point runs until the outputs have settled: 1.5 ns after the ramp, plus six times the output slew at the heaviest load, scaled by the point's load. A point whose output lies more than 0.2 % of VDD from its rail at the end fails the run.
- Any ngspice error line, a failed measure, a garbled or non-finite figure or a log that stops early fails the command, as do a missing netlist, LEF, CDL, .spiceinit or model file, a kit other than ihp-sg13g2 and an ngspice other than 45.
- A run folder whose deck, netlist, .spiceinit, model file and ngspice version are unchanged is read again without a run (`--fresh` runs every deck). A library is written only from models whose netlist, LEF, description and CDL are unchanged since.

## Figures

| figure | how it is measured |
|---|---|
| delay | from the pair's 50 % crossing to the output's 50 % crossing |
| output slew | 20 % to 80 %, as the kit's tables |
| table entry | the side state with the largest delay at that grid point, and its slew; side states are grouped by sense, and each group's `when` names the true pins of its states |
| max_capacitance | the load at which the slowest output slew of the pair, at the slowest input slew at the slow corner, reaches the kit's max_transition of 2.507 ns, found by secant steps to within 0.5 %, or 300 fF where the output is faster there |
| load index | the kit's (1 fF to 300 fF), or the kit's spacing scaled to end at max_capacitance; an index past max_capacitance or a slew index past 2.507 ns is refused |
| pin capacitance | charge over swing at the first slew and the first load, rise and fall apart, the largest over the legal side states; the fall capacitance of a pass-fed pin is that charge over 1.30 (section Pass-fed pins below) |
| internal energy of an output | the mean of what VDD delivers and VSS takes back, less the standing current at the end and half the load's CV2 for every switching output, shared evenly between the outputs that switch; a negative entry is an error |
| internal energy of a pass-fed pin | on a rise, V times the charge beyond that at the first slew (what the driver's supply delivers beyond the pin capacitance); nothing on a fall, because the driver's supply gives nothing then and the charge that the cell's restorer pushes back is in the output's energy |
| leakage | the power from every source, supplies and input drivers, at the DC operating point of each legal input state; the cell's figure is the mean |
| fanout_load | on a pass-fed pin, 7 / N rounded down to three decimals, with N the fan-out limit in the cell's description, so that N such pins and the `sg13g2_inv_1` that makes the complement rail (the kit's default fanout_load of 1) fit under the kit's `default_max_fanout` of 8 and N + 1 pins do not; the rule holds up to N = 6, and a larger N is refused |

Counting the energy at both rails gives a rising and a falling output the same share of their load's energy. Taken from VDD alone, a falling output of xor2_cmos_1 at typ (A rising with B high, 96.6 ps, 1 fF) gave a negative entry, because VDD took 0.22 fJ back. The rise and the fall together are the same either way, and signoff's energy check compares that sum. The split between the edges is not: charge that an input drives through the cell into VSS adds to one edge and comes off the other (miss:energy_per_edge on signoff/pending, with its cases in tests/test_char_review.py). A run in which no output switches makes no table entry, so its energy is not checked for sign.

## Checks

The tests (tests/test_char.py) characterise small cells in tests/cases/char/ and compare each kind of figure once with a hand calculation or a second simulation:

- 20 fF on an input adds 20 fF to both pin capacitances, within 2 %.
- 50 fF on the inner node of a buffer adds C V2 to the rise and fall energy together, within 10 %, and the energy at 300 fF lies within 10 % of the load's energy of that at 1 fF.
- An inverter with a weak pMOS has its cell_rise and cell_fall within 2 % of a separate ngspice deck at one grid point, with the rise at least three times the fall.
- A 2 Mohm resistor across the supplies gives V2/R within 1 %, and the inverter's leakage in each state agrees with an operating point within 1 %.
- The energy of one full transition of A on xor2_cpl_1 (its schematic, at typ) is compared with the sum of its Liberty entries: the output energies, the pins' energies, the pins' switching energy from their capacitances and the loads' switching energy.

signoff's arcs check simulates the tables again. In `signoff run signoff/trpass.toml --only arcs` at commit fba7b10, over the 160 delay and slew entries that it drew from the two xor2 cells, the largest difference was 0.21 % (3 ps, xor2_cpl_1 A_N to X_N at slow, 300 fF), and the capacitance, energy and leakage items passed.

## Pass-fed pins

A pass-fed pin (A and A_N of xor2_cpl_1) is not a gate. Its charge over swing on a fall is about twice that on a rise (9.27 fF against 4.66 fF on A at slow), because the fall also discharges the part of the inner node that the restorer pulled up from the cell's own supply, and most of that charge arrives after the driver's 50 % point. Taken as it is, it made STA's inv_1 stage on A twice as slow as ngspice's. The capacitance that gives `sg13g2_inv_1` the same 50 % delay as the real pins was measured with benches/pin_load, an inv_1 from a 20 ps ramp driving 1 or 4 pins of the extracted cell in both arrangements, with B high and low, a plain capacitor in place of the pins found by false position to 0.5 %.

| edge | corner | per pin at 1 pin (fF) | per pin at 4 pins (fF) | charge over swing in Liberty (fF) | charge over 1.35 to charge times 1.35 (fF) |
|---|---|---|---|---|---|
| A falls | typ | 1.53 to 1.69 | 1.52 to 1.68 | 9.35 | 6.92 to 12.62 |
| A falls | slow | 1.56 to 1.71 | 1.55 to 1.71 | 9.27 | 6.87 to 12.52 |
| A rises | typ | 4.45 to 4.80 | 5.68 to 6.57 | 4.76 | 3.52 to 6.42 |
| A rises | slow | 4.27 to 4.60 | 5.51 to 6.34 | 4.66 | 3.45 to 6.28 |
| A_N falls | slow | 1.58 to 1.69 | 1.57 to 1.68 | 9.66 | 7.16 to 13.04 |
| A_N rises | slow | 4.43 to 6.34 | 6.08 to 6.85 | 5.10 | 3.78 to 6.89 |

The falling pin behaves like 1.6 fF, far below the factor of 1.35 that the design allows on the charge over swing of that edge, while the rising pin is close to its charge over swing. No value inside that window matches the falling delay, so we tried its low edge, at the charge over 1.30 to keep clear of the edge, and compared STA with ngspice again on the same netlist. Note that signoff's arcs check is looser: it holds each of the rise, fall and mean capacitance within a factor of 1.35 of the whole range of the pin's charges, rise and fall together (4.76 fF to 9.19 fF on A at slow), so it would accept a fall capacitance down to about 3.5 fF. We keep to the window of the edge's own charge.

| comparison | Liberty fall capacitance as charge over swing | over 1.30 |
|---|---|---|
| context bench with two inv_1 on each output, A arcs of xor2_cpl_1 at typ, error from fastest to slowest | +1.8 % to +37.8 % | -2.8 % to +31.2 % |
| the same at slow | +0.5 % to +37.4 % | -4.1 % to +29.9 % |
| inv_1 stage on A at slow, 1 pin, A falls (ngspice 33.7 ps) | 67.1 ps | 59.2 ps |
| fan-out with the cell's own output as the driver, largest difference over 1 to 8 pins | STA 11.5 % slow (2 and 3 pins) | STA 5.9 % fast (8 pins) |

Both the context table and the cell-driver fan-out comparison come closer, so `trpass char` writes the fall capacitance of every pass-fed pin as its charge over swing over 1.30, and the rise capacitance as the charge over swing. The B arcs do not move, because B's driver sees no pass-fed pin. The low value has a cost that STA does not see. After A falls in the chain arrangement, the complement inv_1 gets a faster input slew in STA, which makes STA's A_N rise faster still where it was already fast: at 4 pins at slow STA puts A_N at 329 ps against 379 ps before and 396 to 421 ps in ngspice. The inv_1 fan-out search covers that net, and N follows it.

The change also mends the energy of a full transition. STA counts the fall capacitance again as the net's switching energy, although the restorer's share of that charge is already in the output's internal energy. For one full transition of xor2_cpl_1's A at typ (schematic, slew 0.329 ns) the sum of the Liberty entries now lies 9.8 % above the second simulation at 1 fF on each output, against 18 % before, and 2.5 % above at 39 fF. The bound of that test is 10 %, so the light-load case passes, close to its edge.

The figures come from `build/venv/bin/python benches/pin_load/run.py --jobs 3 --fresh` on commit 8b3ac3f with the bench not yet committed, on the libraries at sha256 beginning 5a44fc83 (typ) and 6d841511 (slow) (2.6 min on 3 workers), from the context bench on the library with the lowered fall capacitance (sha256 beginning 2656f672 at typ and 40726bfe at slow, which `trpass char` then wrote byte for byte), and from `benches/write_margin/run.py fanout --fanout-driver cell --fanout-counts 1,2,3,4,5,6,8` against both libraries.

## Timing in context

Liberty arcs are characterised, and signoff's arcs check simulates them again, with every side input held by an ideal source. In a block a pass-fed input is driven by a real inverter, and a B edge of xor2_cpl_1 draws the inner node's charge through the pass device from A's driver, which sags. The context bench (benches/context) times every cell on the nets that a block builds: each input from `sg13g2_inv_1` driven by a 20 ps ramp, the complement rail from one more inv_1 on the true rail (chain) or from its own inv_1 (pair), and two inv_1 on each output, or one. ngspice runs on the extracted netlist and OpenSTA 3.1.0 on the same netlist with the kit's Liberty and ours, for every input pair, side state, edge and output load, from the driver's input to the output. The error is STA's delay over ngspice's less one, and the bound is that no arc has an error below -10 %. reports/context.md gives every arc with its stage split and names its run. Its summary rounds the fastest error down and the slowest up, so that no figure reads nearer the bound than its arc.

| cell | corner | input | STA fastest (%) | STA slowest (%) | derate | fastest, derated (%) | slowest, derated (%) |
|---|---|---|---|---|---|---|---|
| xor2_cmos_1 | typ | A / B | +4.8 / +2.9 | +13.8 / +12.8 | 1.00 | as without | as without |
| xor2_cmos_1 | slow | A / B | +3.7 / +1.3 | +11.8 / +10.7 | 1.00 | as without | as without |
| xor2_cpl_1 | typ | A / B | -2.9 / -20.2 | +35.1 / +2.9 | 1.19 | +9.4 / -9.8 | +46.2 / +11.8 |
| xor2_cpl_1 | slow | A / B | -4.1 / -22.5 | +33.7 / +2.8 | 1.23 | +11.0 / -9.8 | +47.0 / +13.8 |

xor2_cmos_1 is 1 to 14 % slow in STA, the usual pessimism of a table model. xor2_cpl_1's B arcs are up to 22.5 % fast at slow, and no capacitance of a pass-fed pin can mend them, because signoff holds their tables within 5 % of an ideal-source run. The bench therefore writes lib/trpass_derate_CORNER.sdc with a late cell derate (`set_timing_derate -late -cell_delay`) for every cell past the bound, the least factor in steps of 0.01 that brings every arc of that cell within it in both arrangements and at both loads. It confirms the factor with OpenSTA reading the file, and checks that only our cell's stage moved. The light load binds: with two inv_1 on each output alone the factors were 1.15 at typ and 1.19 at slow, and those left one load 12 % fast. The derate is per library cell, so it also slows the A arcs, which were already pessimistic (+47.0 % at slow). Blocks source the file of their corner. signoff's spec rows `xor2_cmos_1_context` and `xor2_cpl_1_context` run the bench on signoff's own extraction and hold the derated error at -10 % or above at typ and slow, and a stretch row prints the error without the derate.

The derate holds for the nets the bench builds, and not beyond them. Three cases stay open on signoff/pending, each with its test in tests/test_context.py:

- A block that does not source the derate file times the B arcs of xor2_cpl_1 up to 22.5 % fast (miss:context_without_derate).
- Two xor2_cpl_1 on the same A, A_N, B and B_N drivers, which the fan-out limit of 2 allows, draw both inner nodes' charge from A's driver at once. With the committed derate STA is then 23.3 % fast at slow and 23.2 % at typ, and the least factor would be 1.64 and 1.60 (miss:derate_shared_drivers). A second cell on A and A_N with its B held gave -7.6 % at slow in the review of the bench, with the earlier factor of 1.19.
- In one OpenSTA session with both corners each instance takes the first corner's library cell, so the slow file matches nothing (miss:derate_two_corner_session).

## Run time

The core-minutes are the CPU time of the ngspice processes, which `trpass char` prints for each cell and corner. The slow corner includes the probes that find max_capacitance. The run was `taskset -c 0,1 trpass char xor2_cmos_1 xor2_cpl_1 --corner typ --corner slow --fresh` at commit fba7b10, on two cores.

| cell | runs per corner | typ | slow |
|---|---|---|---|
| xor2_cmos_1 | 8 | 0.70 core-minutes | 0.87 core-minutes |
| xor2_cpl_1 | 8 | 0.71 core-minutes | 0.66 core-minutes |

The whole command took 92 s on the two cores, 2.9 core-minutes, against the design's budget of 30 core-minutes for ten cells at two corners (1.5 core-minutes for each cell and corner). The same command just before took 82 s, and on commit 02af0f3, whose decks differ only in the last digits of one max_capacitance, 65 s and 2.1 core-minutes, so the machine varies by about a third from run to run. A full adder with three rail pairs needs 24 runs at each corner.
