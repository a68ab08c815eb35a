# Characterisation

`trpass char` measures every cell on the netlist that `signoff extract` writes (build/extracted/CELL.spice, with RC parasitics), with ngspice 45, the kit's .spiceinit and cornerMOSlv.lib. It writes one whole Liberty library for each corner, holding every cell of the project.

| corner | models | VDD | temperature | library |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | lib/trpass_typ_1p20V_25C.lib |
| slow | mos_ss | 1.08 V | 125 C | lib/trpass_slow_1p08V_125C.lib |

## Runs

One ngspice process runs one rail pair, one side state and one edge of the pair's true pin, over the whole 7 by 7 grid in a `.control` loop. It measures every output, VDD and the source of every input from that run. A two-input cell therefore needs eight runs at each corner, whether it is single-rail or dual-rail. Each process runs with `set num_threads=1` in its own folder under build/char/CELL/CORNER/, beside copies of the netlist and the kit's .spiceinit. A thread pool starts one process per core that the command may use (the CPU affinity, so a run under `taskset` keeps to its cores).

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
| internal energy of an output | the rest of a full cycle's supply energy after the loads and the switching pins' own entries, each edge keeping what it drew itself (below); a negative entry is an error |
| internal energy of a pass-fed pin | on a rise, V times the charge beyond that at the first slew (what the driver's supply delivers beyond the pin capacitance); nothing on a fall, because the driver's supply gives nothing then and the charge that the cell's restorer pushes back is in the output's energy |
| leakage | the power from every source, supplies and input drivers, at the DC operating point of each legal input state; the cell's figure is the mean |
| fanout_load | on a pass-fed pin, 7 / N rounded down to three decimals, with N the fan-out limit in the cell's description, so that N such pins and the `sg13g2_inv_1` that makes the complement rail (the kit's default fanout_load of 1) fit under the kit's `default_max_fanout` of 8 and N + 1 pins do not; the rule holds up to N = 6, and a larger N is refused |

A power analysis adds up one full cycle of a rail pair (the true pin rises and falls again, the other inputs held) from the output entries, the switching pins' internal energy, the loads' C V2 and the pins' switching energy, with the rise capacitance on the pin's rise and the fall capacitance on its fall. The output entries hold the rest of what the supplies deliver over that cycle, so the sum re-simulates. Over a cycle they hold:

- what VDD delivers, by its own charge, less the standing current at the end of each run,
- plus V times the charge of every input held high (on a B edge of xor2_cpl_1 the held A source charges the inner node through its pass device),
- plus V times the charge that each switching pin takes on its rise, which its driver's supply delivers, less what that pin's own entries hold,
- less C V2 of every output's load.

VDD's charge is counted alone because in xor2_cpl_1 it does not all come back through VSS. The restorer lifts the high inner node from VDD, and on the next edge that node discharges into the driver of the low input. Over a B cycle with A high at typ (96.6 ps, 1 fF) VDD gives 25.6 fJ, the held A source 8.1 fJ, and the outputs hold 30.8 fJ after the loads' 2.9 fJ.

The pins' part (their drivers' energy less their entries) is their misfit. On an A cycle of xor2_cpl_1 at typ it is -3.4 fJ with B low and -4.7 fJ with B high, because the fall capacitance of A and A_N counts charge that the restorer drew from VDD, which the output entries then leave out (15.9 fJ with B low, against 19.3 fJ from VDD beyond the loads). In xor2_cmos_1 it is -2.3 fJ on an A cycle with B low, whose A takes less charge than the pin capacitance, the largest over the side states. The figures are from the cycle decks of tests/cycle_energy.py on the extracted cells and the committed libraries at sha256 beginning dbdf45af (typ) and 84727e69 (slow).

Each edge keeps what VDD and the held inputs gave in it, less C V2 of the loads that it charges. Each pin's misfit goes on the edge on which that pin rises, where its driver delivers. An edge that comes out negative, where VDD takes back gate charge, is written as 0 and its deficit comes off the other edge, and a cycle whose total is negative is an error. No entry of the two xor2 cells needed this. Each run's share is divided evenly between the outputs that switch in it. Every side state has an `internal_power` group of its own, with its `when`, so that an entry's rise and fall come from one cycle even where an arc's `when` covers several states.

Two cases fall outside this bookkeeping, each with its test and its row on signoff/pending:

- A cycle in which no output switches has no output entry to take the pins' misfit. Over an A cycle of a NAND gate with B low the Liberty's sum is 38.5 % high, because A's capacitance is its larger charge with B high (miss:energy_quiet_cycle). Neither xor2 cell has such a cycle.
- At the fastest slew and the heaviest load the time step of a run, a hundredth of its window, leaves xor2_cmos_1's output entries at slow 0.6 fJ to 0.7 fJ (6 % to 7 %) above a cycle deck with a step of a tenth of the ramp (miss:energy_heavy_load_step). A finer step would move the delay and slew tables too.

OpenSTA 3.1.0 counts a net's switching energy from the larger of its pins' summed rise and fall capacitances, not from each edge's own, so it counts A and A_N of xor2_cpl_1 at their fall capacitance on both edges. By that rule the Liberty's sum over an A cycle with B low at typ (96.6 ps, 1 fF) reads 9.1 % above the supplies. OpenSTA's own `report_power`, run in the design review on xor2_cpl_1 driven by `sg13g2_buf_1` with 1 fF on each output, read A cycles 7.7 % to 12.0 % high at typ and slow, because it also weights the `when` groups by the function rather than by the side state (miss:energy_sta_larger_capacitance). No Liberty can meet both rules while a pin's rise and fall capacitance differ, and we keep to each edge's own.

## Checks

The tests (tests/test_char.py) characterise small cells in tests/cases/char/ and compare each kind of figure once with a hand calculation or a second simulation:

- 20 fF on an input adds 20 fF to both pin capacitances, within 2 %.
- 50 fF on the inner node of a buffer adds C V2 to the rise and fall energy together, within 10 %, and the energy at 300 fF lies within 10 % of the load's energy of that at 1 fF.
- An inverter with a weak pMOS has its cell_rise and cell_fall within 2 % of a separate ngspice deck at one grid point, with the rise at least three times the fall.
- A 2 Mohm resistor across the supplies gives V2/R within 1 %, and the inverter's leakage in each state agrees with an operating point within 1 %.
- One full cycle of A with B low and of B with A high on xor2_cpl_1 (its schematic, at typ) is compared with the sum of its Liberty entries: the output energies, the pins' energies, the pins' switching energy from their capacitances and the loads' switching energy, within 5 %.

tests/test_output_energy.py runs the same cycle on the extracted cells against the committed libraries, for both cells at typ and slow, both rail pairs and both side states, at five grid points (slew and load index 1 and 1, 2 and 1, 4 and 4, 7 and 7, 1 and 7). The Liberty's sum for the cycle must lie within 5 % of the supplies, and so must the output entries alone of what the supplies deliver beyond the loads and the pins' entries, which the loads hide in the sum at heavy loads. On the same libraries the sum's largest difference was -0.99 % on xor2_cmos_1 (slow, B with A high, 96.6 ps, 1 fF) and -0.06 % on xor2_cpl_1 (typ, A with B high, 18.6 ps, 1 fF). The output entries alone came within 1.9 % on xor2_cmos_1 and 2.5 % on xor2_cpl_1, but for the four cycles of xor2_cmos_1 at slow at the fastest slew and the heaviest load (section Figures).

signoff's arcs check simulates the tables again. In `signoff run signoff/trpass.toml --only arcs` at commit fba7b10, over the 160 delay and slew entries that it drew from the two xor2 cells, the largest difference was 0.21 % (3 ps, xor2_cpl_1 A_N to X_N at slow, 300 fF), and the capacitance, energy and leakage items passed. In the full run of signoff on the libraries above (`signoff run signoff/trpass.toml -v`, SIGNOFF OPEN with only the routed block open) the 192 arcs items passed again. Its energy items print one output's rise plus fall and judge the cell's outputs together. For B with A low on xor2_cpl_1 at typ (18.6 ps, 1 fF) the two outputs hold 27.5 fJ and signoff's figure for the supplies is 20.9 fJ, which appears to leave out the held A_N source, so the item passes at a ratio of 1.31 against its factor of 1.35.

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

A power analysis counts the lowered fall capacitance as switching energy of the A and A_N nets, and that charge came from the restorer, so it is VDD's. The output entries of the A arcs leave that share out (section Figures), and the Liberty's sum over an A cycle re-simulates within 0.1 %.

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

The core-minutes are the CPU time of the ngspice processes, which `trpass char` prints for each cell and corner. The slow corner includes the probes that find max_capacitance. The run was `taskset -c 0,1 trpass char xor2_cmos_1 xor2_cpl_1 --corner typ --corner slow --fresh` on commit cfe6503 with the output energy of section Figures applied and not yet committed, on two cores. It wrote the committed libraries.

| cell | runs per corner | typ | slow |
|---|---|---|---|
| xor2_cmos_1 | 8 | 0.43 core-minutes | 0.58 core-minutes |
| xor2_cpl_1 | 8 | 0.46 core-minutes | 0.45 core-minutes |

The whole command took 60 s on the two cores, 1.9 core-minutes, against the design's budget of 30 core-minutes for ten cells at two corners (1.5 core-minutes for each cell and corner). Earlier runs of the same command took 65 s to 92 s and 2.1 to 2.9 core-minutes, so the machine varies by about a third from run to run. A full adder with three rail pairs needs 24 runs at each corner.
