Design review
=============

The plan was reviewed before any design work, by readers who saw only the requirements and the plan, and a second review added five cases. Each row gives the failing case, how severe it is, the fix that went into the design (or the reason for none), and the test or run that covers it. A row whose test belongs to a later part names that part and stays open until the part lands. Open rows are also on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A sign-off configuration with another name includes no locked limits and matches none of the locked pending rows, so every open item fails.
     - high
     - The configuration is signoff/trpass.toml and includes signoff/trpass.limits.toml.
     - The lock check of ``signoff run`` in ``.ci/run``. Closed.
   * - 2
     - On the ihp-sg13g2 platform ORFS reads only ``LIB_FILES``, so ``ADDITIONAL_LIBS`` is ignored and Yosys stops on a structural adder of our cells.
     - high
     - Our Liberty goes in as ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS``.
     - Block test reading ``make print-LIB_FILES``. Open until Routing.
   * - 3
     - Pin swapping can move a carry onto A and leave A_N behind, because the Liberty function of a sum is symmetric in its true inputs.
     - high
     - ``SKIP_PIN_SWAP=1``.
     - Gate-level simulation of every final block netlist with our Verilog models, failing on ``x`` or a wrong sum. Open until Routing.
   * - 4
     - The resizer finds xor2_cmos_1 equivalent to sg13g2_xor2_1 and swaps one for the other.
     - high
     - ``dont_touch`` on every study and reference instance, our cells in ``DONT_USE_CELLS``, and ``trpass block`` fails when the routed masters differ from its netlist.
     - Block test comparing masters before and after routing. Open until Routing.
   * - 5
     - The platform power grid needs a core of about 58 um, so a dense add8 stops in ``pdngen`` (PDN-0185).
     - high
     - Blocks bring their own ``PDN_TCL`` with Metal1 followpins and a narrow Metal4 and Metal5 grid.
     - The ``all_cells`` ORFS run in CI at 60 % utilisation or more. Open until Routing.
   * - 6
     - Characterisation was estimated four to five times too low when each arc runs alone.
     - high
     - One ngspice run per rail pair, side state and edge measures every output, with a time step that follows the slew. The first full adder is timed before the others are drawn.
     - ``.ci/run`` prints the time of each step, and ``trpass char`` prints the core-minutes of each cell and corner. Both xor2 cells at typ and slow took 2.1 to 2.9 core-minutes, and 65 s to 92 s on two cores ("Characterisation", section Run time). The first full adder is timed in Central adders. Open until then.
   * - 7
     - CI overran its hour on two cores once eight blocks were routed in it.
     - high
     - CI routes only ``all_cells``, the add8 blocks move to ``make report``, and budgets are kept in core-minutes.
     - The timed CI run. Open until Routing, when the first block is routed.
   * - 8
     - A latch-driven output reaches the kit's 2.507 ns slew limit at about 110 fF, far inside the kit's 300 fF load index.
     - medium
     - Every output gets a ``max_capacitance`` at the slow-corner slew limit and a load index that ends there.
     - ``test_a_load_past_max_capacitance_is_refused``, ``test_a_table_is_not_read_past_its_index`` and ``test_weak_output_index_ends_at_its_max_capacitance`` (an inverter with a weak pMOS). xor2_cmos_1 is such an output (180.2 fF at slow). Closed.
   * - 9
     - Energy left out the charge that a pass-fed input draws through its driver, and a Liberty rise energy came out negative.
     - high
     - The study counts the supplies of the cell, its complement inverters and its input drivers. Liberty takes off only the load energy that the cell's own supplies delivered, and a negative entry is an error.
     - ``test_energy_of_a_known_capacitor_against_cv2``, ``test_energy_leaves_out_the_load`` and ``test_a_negative_cycle_is_an_error``. Liberty's part is closed. The study's count of the drivers' supplies is open until Comparison.
   * - 10
     - Building the BDD of f and of its complement as two graphs gives 20 and 16 devices, not the paper's 12 and 10.
     - medium
     - Every output and its complement are roots of one shared graph.
     - BDD test on the worked example. Open until BDD synthesis.
   * - 11
     - The write-margin bench missed the worst corner (mos_sf) and the real driver, so a latch that passes the bench fails in a block.
     - high
     - The bench runs at mos_ss and mos_sf, 1.08 V, 125 C and -40 C, with sg13g2_inv_1 drivers and 3 sigma gate offsets on the fighting devices.
     - The write-margin bench on xor2_cpl_1, on the schematic and on the extracted netlist ("xor2_cpl_1 sizing", section Write margin). signoff's spec rows for xor2_cpl_1 at slow and sf, 125 C and -40 C, run in CI. The rows of fa_srpl_1 and the DCVSPG cells are open until they are drawn.
   * - 12
     - Every placement class lies on one 0.06 um lattice, so a LEF pin moved by a multiple of it keeps its least access count.
     - medium
     - ``trpass pinaccess --check`` compares every pin-and-class count with the committed table, and the planted move is in y.
     - The planted pin-off-track fault. Open until Routing.
   * - 13
     - Most of the charge at a pass-source pin is fight current, 14 times the charge at the fastest slew.
     - medium
     - Capacitance is taken at the first slew and load, the slew-dependent charge goes to ``internal_power``, and the study flags block paths through such pins.
     - STA against a transistor-level simulation of an add8 path. Open until Comparison.

Antenna data in the LEF
-----------------------

The second review found that our LEF carried no antenna data, so a router could not protect the cells' gates (case 4 below). The LEF writer now gives every signal pin its gate area (GatPoly AND Activ of every gate that its Metal1 reaches through Cont) and its diffusion area (the Activ NOT GatPoly pieces it reaches through Cont), in the kit's format. The areas agree with the kit LEF on every kit cell that has no Via1 (``test_kit_library_antenna``). That change was then reviewed on its own, against OpenROAD 26Q2 and the kit's antenna deck, with these findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - OpenROAD's antenna check counts a gate only on an input pin. A gate on an output pin (a latch or restorer on the output node) is protected only by that output's own diffusion, and the kit's deck credits a diffusion as a diode only above 0.16 um2.
     - medium
     - The writer refuses an output that drives gate area with 0.16 um2 of diffusion or less.
     - ``test_output_gate_needs_its_diffusion`` (0.1598 refused, 0.16014 accepted) and ``test_input_gate_is_left_to_the_router``. Closed.
   * - A2
     - Rounding half up wrote a diffusion of 0.15997 um2 as 0.16, where OpenROAD's ratio steps from 200 to 3200.
     - low
     - Gate areas are rounded up and diffusion areas down.
     - ``test_areas_round_to_the_safe_side``. Closed.
   * - A3
     - Above about 1 um2 of diffusion on a net, OpenROAD allows a larger ratio than the kit's deck (20000).
     - low
     - None in the writer. A violation needs about 5000 um2 of metal on one gate.
     - The kit's antenna deck on the routed block, which signoff's routed check leaves out. Open until Routing.

Second review
-------------

The second review worked five cases from the plan and the specification without simulating them. We ran the shortest simulation that shows each case where the part exists. The rule of each case that belongs to a later part is written into its row on signoff/pending, and the row stays open until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The write-margin bench drives each pass source from its own inv_1, but in a block one driver can feed the pass-fed pins of many cells, whose latches or restorers all fight it. Ideal-ramp arcs, STA and Verilog pass while the net stalls above the flip level.
     - high
     - The write-margin bench runs with one driver on N cells, with 3 sigma on every copy. The limit is stated once, in the cell's description, and goes into Liberty with the characterisation. fa_srpl_1 gets the same bench with its own outputs as drivers. Row W4 below replaced the 10 ns window of the first search with a bound on delay.
     - The fan-out search of the write-margin bench against STA ("xor2_cpl_1 sizing", section Fan-out on one driver), with an inv_1 and with a copy of the cell as the driver, whose result goes into the cell's description and, as a fanout_load of 7 / N, into Liberty (row 19). The two misses of the earlier rule of 8 / N are closed there. The block check is open until Routing, and the SRPL bench until Central adders.
   * - S2
     - Tables load both output rails equally, so a rail at 1 fF beside a partner at max_capacitance is timed as if both were light, where a latch or cross-coupled load couples the pair.
     - high
     - Outputs coupled by a latch or load are characterised with the partner rail both unloaded and at max_capacitance, and the slower value is kept. xor2_cpl_1 is not coupled this way, because its outputs come from inverters on the restored nodes. A schematic run at typ (benches/partner_load) gives the X delay within 2.2 ps whether X_N carries 1 fF or 300 fF, while X_N itself slows from 101 ps to 768 ps.
     - benches/partner_load for xor2_cpl_1 (done). Open for fa_srpl_1, fa_dcvspg_1 and xor2_dcvspg_1 until their characterisation.
   * - S3
     - The comparison measures delay from the cell's pin, so it leaves out the slowdown of the input driver that a pass-fed pin loads and the inverter that makes each complement rail. A pass cell can be reported as beating the kit when the whole path is slower.
     - high
     - Delay runs from the input of the common input driver to the cell's output, with the complement inverter inside the path, for every family and the kit.
     - Open until Comparison.
   * - S4
     - The LEF carried no antenna data, so OpenROAD had no gate area to protect on a long wire to an input.
     - medium
     - The LEF writer computes each pin's gate and diffusion area from the GDS (see the section above).
     - ``test_case_antenna_by_hand`` (a gate pin and a pass-fed pin against hand-calculated areas) and ``test_kit_library_antenna``. Closed.
   * - S5
     - Liberty would count a latch's fight energy twice on a falling pass-fed pin, once in the output arc, whose energy comes from the supplies, and again in the pin's slew-dependent ``internal_power``.
     - medium
     - A pass-fed pin's ``internal_power`` holds only the energy that its driver delivers, the energy from the cell's own supply stays in the output arc, and the sum is checked against one full transition. This replaces the split of review row 13.
     - ``test_pass_fed_energy_against_one_full_cycle`` on xor2_cpl_1's schematic at typ, against a second simulation of A rising and falling again with B low and of B with A high, within 5 %, and ``test_a_power_analysis_of_one_cycle_resimulates`` on both extracted cells at typ and slow. Closed for xor2_cpl_1, open for fa_srpl_1.

Review of the write-margin bench
--------------------------------

A later review ran the write-margin bench of xor2_cpl_1 on copies of the first release. It reproduced the sizing note's static margins at sf_hot and slow on the schematic and on the extracted netlist, and found the cases below. The design was changed at that review (sections Circuit notes and Characterisation), and the bench now serves every ratioed cell from one folder, benches/write_margin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A copy of the CDL with both restorers deleted passed the structure and levels parts with exit status 0 and "full rail: yes", while N_X settled at 0.914 V (slow) and 0.835 V (cold). Only the pass gates were judged.
     - high
     - The structure part fails a pass node with no pMOS holder. The levels part judges every pass node and pass gate within 1 % of its rail and every output within 10 %, in every input vector.
     - ``test_no_restorer_fails_structure`` and ``test_no_restorer_fails_levels`` on tests/cases/write_margin/no_restorer.cdl, and ``test_node_without_pmos_holder_fails_structure``. Closed.
   * - W2
     - A flipped write whose ``tpin`` or ``trestore`` did not measure was kept as flipped and left out of the worst, so the slow row read 60 ps and 300 ps instead of 90 ps and 400 ps. A test asserted that behaviour.
     - high
     - A write that flips with any of its times missing raises, and the run fails. A missing level still counts as no flip.
     - ``test_judge_missing_time_of_flip_fails``, ``test_margin_missing_time_fails`` and ``test_margin_missing_time_stops_main`` on canned logs in tests/cases/write_margin/. Closed.
   * - W3
     - The bench exited 0 when no fan-out count flipped and when the chosen restorer failed the sweep. Its transient margin column always equalled Vm, because the fought node reaches the driver's low level in every write, so it gated nothing.
     - medium
     - Every part sets the exit status. The column is replaced by the write time from the driver's input to Vm against the kit's max_transition at the slow corner (2.507 ns).
     - ``test_fanout_search_status``, ``test_sweep_status`` and ``test_margin_write_bound``, each with a case just inside and just past its limit. Closed.
   * - W4
     - A fan-out limit set by a 10 ns window allowed 20 cells with an 8.5 ns write that STA never sees, and a bound at the kit's max_transition alone would still leave STA several times too fast.
     - high
     - The limit is set by delay (Characterisation). The bench's fan-out search reports, for each count, whether every write flips and the transistor-level time from the driver's input to Vm and to the output at each corner, with the driver's slew and the net's pins stated. Until characterisation compares it with STA, xor2_cpl_1 states an interim limit, the largest count whose write passes Vm within 2.507 ns. The write time was compared once with a calculation from the DC currents of the driver and the held-on restorers charging the measured pin capacitance.
     - The fan-out search against STA in ``make bench`` ("xor2_cpl_1 sizing", section Delay against STA), with its tests in ``test_fanout_sta.py`` (the STA delay of one net against a hand interpolation of both libraries, and the 10 % bound just inside and just past), and ``test_write_time_by_currents.py``. The limit by delay was 4 pins on an inv_1 and 1 pin on the cell's own output, where the rising write at 2 and 3 pins was 10.3 % faster than STA. Since the fall capacitance of a pass-fed pin was lowered (row 21) it is 2 pins on an inv_1 and 8 or more on the cell's own output, so 2. Closed for xor2_cpl_1.
   * - W5
     - The bench drove the pass sources only from inv_1, but in a ripple adder the carry input of a stage is the output of the stage before.
     - high
     - The fan-out search also runs with a copy of the cell driving the pass-fed pair from its first output pair. xor2_cpl_1 was run once this way. fa_srpl_1's pending row names its own outputs and an 8-stage propagate chain, and the coupled cells' rows name the balance limit K.
     - The run with ``--fanout-driver cell`` ("xor2_cpl_1 sizing", section Fan-out on one driver). Open for fa_srpl_1 and the DCVSPG cells until they are drawn.
   * - W6
     - signoff did not run the write-margin bench, so no sign-off item held a ratioed cell to its margin.
     - high
     - A ``[[bench]]`` of the bench on signoff's extracted netlist, with ``[[spec]]`` rows for the static margin, the flip at the stated fan-out and its write time. They run at slow and at the project's own sf corner, at 125 C and -40 C.
     - signoff's spec check in ``.ci/run``. Closed for xor2_cpl_1.

Review of the characteriser
---------------------------

A reviewer read the characteriser against the Characterisation section and the issue, ran it on cells of its own (a majority gate, a NAND gate and a buffer with an unused input), and wrote each fault as a failing case in tests/test_char_review.py. Every row below was mended.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Any cell whose output stays put in some side state stopped with a negative energy, because VDD takes back gate charge in a run that makes no table entry (NAND2, A rising with B low, -0.89 fJ).
     - high
     - A negative energy is an error only in a run in which an output switches.
     - ``test_a_run_that_switches_no_output_makes_no_table_entry`` and ``test_a_nand_gate_can_be_characterised``. Closed.
   * - C2
     - Each output entry is the mean of what VDD gives and VSS takes back, so charge that an input drives into VSS lands on one edge and comes off the other (50 fF inside and 20 fF on the input of a buffer: +14.9 fJ on the rise and +58.1 fJ on the fall, against +0.5 fJ and +72.5 fJ from VDD alone).
     - medium
     - Each edge keeps what VDD and the held inputs gave in it. An edge that comes out negative (VDD taking back gate charge) is written as 0 and the rest of the cycle goes on the other edge ("Characterisation", section Figures).
     - ``test_falling_output_energy_is_what_vdd_gives``, ``test_rising_output_energy_is_vdd_less_the_load``, ``test_input_charge_stays_out_of_output_energy`` and ``test_a_negative_edge_goes_to_the_other_edge_in_either_order``. Closed.
   * - C3
     - A run folder was read again after the kit's model file changed, because the cache compared only the deck, the netlist and the .spiceinit text.
     - medium
     - The cache also compares the model file's path and digest and the ngspice version.
     - ``test_a_cached_run_is_not_reused_with_another_kit``. Closed.
   * - C4
     - ``nan`` and ``inf`` passed as figures, and then passed the settling and energy checks.
     - medium
     - A figure that is not finite fails the run.
     - ``test_a_figure_that_is_not_a_number_is_refused``. Closed.
   * - C5
     - Any program called ngspice was accepted, whatever its version.
     - low
     - ``ngspice -v`` must report ngspice-45.
     - ``test_an_ngspice_other_than_45_is_refused``. Closed.
   * - C6
     - A missing ngspice, or a missing or malformed CDL, ended in a Python traceback.
     - low
     - Both fail with a message.
     - ``test_missing_ngspice_fails_with_a_message``. Closed.
   * - C7
     - A library was written with an old area after the LEF changed, because a model was checked against its netlist only.
     - low
     - A model records the digests of its netlist, LEF, description and CDL, and a library is not written from one that is older than any of them.
     - ``test_a_library_is_not_written_with_an_old_area`` and ``test_a_library_is_not_written_from_a_stale_model``. Closed.
   * - C8
     - The max_capacitance search rounded loads to 0.1 fF, which at 200 ns/pF moves the slew by more than its 0.5 % window, so the search never ended.
     - low
     - Loads are rounded to 1 aF.
     - ``test_the_search_finds_a_steep_output``. Closed. The probe window stays 100 ns, and an output slower than that at 300 fF fails its measure.
   * - C9
     - xor2_cpl_1's output energy, the mean of VDD and VSS without the held input's source, was 53 % low over a B cycle.
     - high
     - Outputs hold the rest of a cycle's supply energy.
     - ``test_output_energy.py``. Closed.

Review of the energy bookkeeping
--------------------------------

Before the output energy was made the rest of a cycle's supply energy ("Characterisation", section Figures), a reviewer given the requirements and a description of the change, who also read its uncommitted code, ran 80 cycle decks on both extracted cells, OpenSTA's ``report_power`` on xor2_cpl_1 driven by ``sg13g2_buf_1``, and a NAND gate characterised with the change. A cycle matched the sum of its two single-edge runs within 1.33 %, and no edge came out negative.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - OpenSTA 3.1.0 reads xor2_cpl_1's A cycles 7.7 % to 12.0 % high at typ and slow, because it counts a net at the larger of its rise and fall capacitance and weights the ``when`` groups by the function.
     - high
     - None. No Liberty meets both OpenSTA's rule and each edge's own capacitance while a pass-fed pin's rise and fall capacitance differ. We keep to each edge's own.
     - ``test_an_opensta_sum_of_an_a_cycle_resimulates`` (the rule by arithmetic, +9.1 %), an expected failure, and miss:energy_sta_larger_capacitance. Open.
   * - E2
     - A cycle in which no output switches has no output entry to take the pins' misfit, so a NAND gate's A cycle with B low reads 38.5 % high.
     - medium
     - None. The misfit (-2.2 fJ) is larger than what VDD gives, so no entry that is not negative could hold it.
     - ``test_a_quiet_cycle_of_a_nand_gate_resimulates``, an expected failure, and miss:energy_quiet_cycle. Open.
   * - E3
     - An entry took the larger rise and the larger fall over every side state of its ``when``, which for two states in one group counts a rise from one cycle and a fall from another (+7.1 % on a cycle).
     - medium
     - Every side state has an ``internal_power`` group of its own.
     - ``test_each_side_state_has_its_own_power_group``. Closed.
   * - E4
     - At the fastest slew and the heaviest load, xor2_cmos_1's output entries at slow lie 0.67 fJ (7 %) above a cycle deck, which the cycle's total hides behind the loads' energy.
     - low
     - None. A finer time step in the runs would move the delay and slew tables.
     - ``test_output_entries_of_one_cycle_resimulate``, with those four cases as expected failures, and miss:energy_heavy_load_step. Open.
   * - E5
     - Sharing each cycle's misfit evenly between its edges left a sequence that mixes side states 1.28 % high, against 0.09 % with each pin's misfit on the edge on which it rises.
     - low
     - Each pin's misfit goes on the edge on which it rises.
     - ``test_the_pins_misfit_goes_on_the_edge_on_which_it_rises`` and ``test_the_complements_misfit_goes_on_the_other_edge``. Closed.
   * - E6
     - The change understated the misfit of xor2_cpl_1's A cycle, which is -4.7 fJ with B high as well as -3.4 fJ with B low.
     - low
     - The note gives both.
     - "Characterisation", section Figures. Closed.

Review of the Liberty in a block's arrangement
----------------------------------------------

After the xor2 cells were characterised, a review timed them on the nets that a block builds (every input from ``sg13g2_inv_1``, A_N made from A by one more inv_1 or by its own, two inv_1 on each output), ngspice on the extracted netlists against OpenSTA 3.1.0 with the kit's Liberty and ours. A reviewer then worked cases through the change of the design (section Characterisation, the fanout_load rule and the bullet on Liberty arcs in a block's arrangement). The rows keep the design review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - A fanout_load of 8 / N left no room for the complement inverter. At xor2_cpl_1's stated N = 1 the chain net summed 8.000 on A and 1 for the inv_1 that makes A_N, 9 against the kit's max_fanout of 8, so every block that makes A_N from A was flagged.
     - high
     - A pass-fed pin carries 7 / N rounded down to three decimals, so that N pins and the complement inverter fit on one driver and N + 1 pins do not.
     - ``test_max_fanout_of_pass_fed_pins``: OpenSTA's ``report_check_types -max_fanout`` on a chain, a pair and a carry net, N pins met and N + 1 violated, for every N from 1 to 6. The rows miss:fanout_load_chain_net and miss:fanout_load_ten_pins are dropped. A trial block routed by ORFS with the README's recipe, at the earlier limit of 1 (fanout_load 7.000) and before the derate files existed, met max_fanout with slack 0 on its chain nets. Closed.
   * - 20
     - STA was optimistic on the arcs of a pass cell's gate inputs. xor2_cpl_1 at slow with A from inv_1 gave 190.8 ps from the driver of B to X in OpenSTA against 229.9 ps in ngspice (-17 %), and -20 % with each rail from its own inv_1, while the same arcs agreed within 7 % with A and A_N ideal.
     - high
     - The bound: in this arrangement STA is never more than 10 % faster than ngspice on any arc of any cell, at typ and slow. The context bench gives every arc, and each datasheet its worst errors.
     - The context bench (``make context``), reports/context.md, the datasheets' Timing in context section, and the case of the chain net at slow with B switching in tests/cases/context (``test_chain_b_slow_within_the_bound_with_the_derate``). Our run gives -17.5 % on the review's arc (226.4 ps against 186.8 ps), and -22.5 % at worst with one inv_1 on each output. Mended by row 23.
   * - 21
     - A pass-fed pin's fall capacitance made STA's driver stage twice too slow (37 ps in ngspice against 71 ps in OpenSTA at one pin on A at slow, 55 ps against 175 ps at four), because most of the charge over swing arrives after the 50 % point.
     - medium
     - A capacitance within a factor of 1.35 of the charge over swing that brings STA closer is the designer's option. The delay-equivalent capacitance of a falling pin is about 1.6 fF against 9.3 fF of charge, out of reach, and the low edge of the window on the fall charge brought both the context table and the cell-driver fan-out comparison closer, so the characteriser writes the fall capacitance of a pass-fed pin as its charge over 1.30.
     - benches/pin_load and its tests, the comparison in "Characterisation" (section Pass-fed pins), and the fan-out searches against STA run again on the new library ("xor2_cpl_1 sizing", section Fan-out on one driver). Closed.
   * - 22
     - The bound did not see a carry chain of pass cells. A schematic model of an SRPL chain at slow switched the last carry 9.8 ns after the input at six stages, while single-stage arcs summed to about 3.2 ns.
     - high
     - The 8-stage chain row of each pass adder whose carry feeds the next stage's pass network is also compared with OpenSTA on the same netlist at slow, within the context bound.
     - The rows library:cell:fa_srpl_1:chain_sta and library:cell:fa_dcvspg_1:chain_sta on signoff/pending. Open until the full adders are drawn.
   * - 23
     - The capacitance option cannot mend a gate input's arcs, whose tables signoff holds within 5 % of an ideal-source run, so xor2_cpl_1 would stay past the bound for good.
     - high
     - The context bench writes lib/trpass_derate_CORNER.sdc with the least late cell derate, in steps of 0.01, that brings every arc of a cell past the bound within it in both arrangements, confirmed by OpenSTA reading the file. Blocks source it.
     - xor2_cpl_1 takes 1.19 at typ and 1.23 at slow, set by one inv_1 on each output (row K1). The spec rows ``xor2_cpl_1_context`` and ``xor2_cmos_1_context`` in signoff hold the derated error at -10 % or above on signoff's own extraction, the files are under a ``[[rebuilt]]`` row, and ``test_context.py`` tests the choice of the factor (unequal errors in both orders, a factor one step short). The Liberty alone stays optimistic, ``test_chain_b_slow_within_the_bound_without_a_derate`` is an expected failure, and miss:context_without_derate is on signoff/pending. library:cell:xor2_cpl_1:context is dropped.
   * - 24
     - The two-sided window of N measures model pessimism, and an estimate from the kit's tables put the whole path at least 25 % slow in STA, so N would be 0.
     - medium
     - Not taken. The search with 3 sigma offsets on every copy measured the path within 10 % at one pin then, and at two pins with the lowered fall capacitance of row 21, and the window stays two-sided, because a slow STA is optimistic for hold.
     - The fan-out searches against STA, run again after the capacitance change of row 21 ("xor2_cpl_1 sizing", section Fan-out on one driver).
   * - 25
     - The rule as first written at review made room for the complement inverter on the chain net only, which is not enough on a net without that inverter. A fanout_load of 4 met it at N = 1, and two A_N pins on one inv_1 summed to 8 against 8.
     - medium
     - Both nets must flag N + 1 pins. 7 / N rounded down to three decimals does so up to N = 6, and the characteriser refuses a larger N.
     - The pair and carry nets of ``test_max_fanout_of_pass_fed_pins``, and ``test_fanout_load_leaves_room_for_the_complement_inverter`` (N = 7 and 10 refused). Closed.
   * - 26
     - Nets driven by our outputs or by ports were not checked. OpenSTA takes max_fanout from the driver's library, so a carry net of ours is checked only because our Liberty states ``default_max_fanout`` of 8, and a net from a port not at all.
     - medium
     - Our Liberty keeps ``default_max_fanout : 8``, and a block's SDC sets ``set_max_fanout 8`` on the design.
     - The carry net of ``test_max_fanout_of_pass_fed_pins``, driven by X of an xor2_cpl_1. The README's block section asks for the SDC line. The block test is open until Routing.

Review of the context and pin-load benches
------------------------------------------

A reviewer read the change that brought rows 19 to 26 in, reran the context bench with the committed views, and wrote each fault as a failing case. Rows K1, K3, K4, K5 and K6 were mended, and K2 is a case that stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The derate was fitted with two inv_1 on each output only. With one, the committed 1.19 at slow left four B arcs of xor2_cpl_1 at -11.9 % (pair arrangement, B falling with A = 1, ngspice 150.4 ps against STA 132.4 ps), and 1.15 at typ left -12.0 %.
     - high
     - The bench also runs every arc with one inv_1 on each output, and the derate is fitted over both loads: 1.23 at slow and 1.19 at typ.
     - The context bench and its spec rows, and the case of the chain net, which now holds both loads. An output with no load at all (a port) needed 1.25 in the review and is not in the bench. Closed.
   * - K2
     - Two xor2_cpl_1 on the same A, A_N, B and B_N drivers gave -23.5 % at slow with the derate of 1.19, because both inner nodes draw their charge from A's driver on the same B edge.
     - medium
     - None yet. The factor that the net would need (1.64 at slow) would make the A arcs about 70 % pessimistic, so the choice between a larger derate, a fan-out limit on the B edge and a cell that drives its pass sources inside belongs to the next review of the design.
     - ``test_committed_derate_holds_with_two_cells_on_the_same_drivers``, an expected failure (-23.3 % with 1.23), and miss:derate_shared_drivers on signoff/pending. Open.
   * - K3
     - The notes read signoff's window on a pass-fed pin's capacitance as a factor of 1.35 on the fall charge alone, while signoff's arcs check pools the rise and fall charges of the pin.
     - medium
     - The notes and the characteriser's comment say that we hold each edge's capacitance within 1.35 of its own charge, which is stricter than signoff's check.
     - "Characterisation", section Pass-fed pins. Closed.
   * - K4
     - The datasheet judged the bound on the summary's rounded figure, so an arc at -10.04 % read -10.0 and "yes" while the bench counted it past.
     - low
     - The summary rounds the fastest error down and the slowest up.
     - ``test_summary_rounds_toward_the_worse_side`` and ``test_arc_just_past_the_bound_reads_past_in_the_summary``. Closed.
   * - K5
     - The datasheet took the derate from the report and never compared it with the derate file that blocks source.
     - low
     - The datasheet fails unless the report's derate of each corner is the one that the derate file beside that corner's Liberty gives the cell.
     - ``test_derate_differing_from_the_derate_file_fails`` and ``test_missing_derate_file_fails``. Closed.
   * - K6
     - A derate file that named one cell twice was read without a word, the last line winning.
     - low
     - One reader of derate files (trpass/derate.py) serves the bench and the datasheet, and refuses a cell named twice, another library and a garbled line.
     - ``test_derate_file_naming_a_cell_twice_or_another_library_fails`` and the datasheet cases above. Closed.
   * - K7
     - The pin-load bench reused a run folder whose kit models or ngspice version had changed.
     - low
     - Each run folder holds the models' digest and the ngspice version, as the context bench's do.
     - No test. The digest is written beside every deck, as the context bench does. Closed.
   * - K8
     - Document slips: the README said our Liberty was measured with inv_1 drivers, row 19 cited a trial block run before the limit of 2 and the derate files, row 25 named the wrong rule, and the pin-load run was cited as of a commit that did not hold the bench.
     - low
     - Each sentence is mended.
     - Read. Closed.

