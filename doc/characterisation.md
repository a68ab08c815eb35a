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
| pin capacitance | charge over swing at the first slew and the first load, rise and fall apart, the largest over the legal side states |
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

## Known miss

A pass-fed pin of xor2_cpl_1 takes about twice the charge on its fall as on its rise (9.3 fF against 4.8 fF at typ on A), because on the fall it also discharges the part of the inner node that the restorer pulled up from the cell's own supply. The output's internal energy already holds that charge, and STA counts it again as the net's switching energy from the fall capacitance. For one full transition at 1 fF on each output the sum of the Liberty entries lies 18 % above the second simulation, against 4 % at 39 fF. Liberty has no place for the negative pin energy that would correct it, so the case stays open (miss:energy_light_load on signoff/pending).

## Run time

The core-minutes are the CPU time of the ngspice processes, which `trpass char` prints for each cell and corner. The slow corner includes the probes that find max_capacitance. The run was `taskset -c 0,1 trpass char xor2_cmos_1 xor2_cpl_1 --corner typ --corner slow --fresh` at commit fba7b10, on two cores.

| cell | runs per corner | typ | slow |
|---|---|---|---|
| xor2_cmos_1 | 8 | 0.70 core-minutes | 0.87 core-minutes |
| xor2_cpl_1 | 8 | 0.71 core-minutes | 0.66 core-minutes |

The whole command took 92 s on the two cores, 2.9 core-minutes, against the design's budget of 30 core-minutes for ten cells at two corners (1.5 core-minutes for each cell and corner). The same command just before took 82 s, and on commit 02af0f3, whose decks differ only in the last digits of one max_capacitance, 65 s and 2.1 core-minutes, so the machine varies by about a third from run to run. A full adder with three rail pairs needs 24 runs at each corner.
