# trpass

trpass is a small standard-cell library for the IHP SG13G2 kit and the Python tool that builds it. The library holds pass-transistor XOR and adder cells (CPL, DPL, DCVSPG, SRPL and networks synthesised from binary decision diagrams) beside static CMOS versions drawn in the same 3.78 um row template as the kit's `sg13g2_stdcell`. The question we answer for arithmetic block teams is whether these cells beat the kit's own cells in area, delay or energy once they are drawn, extracted and routed, and whether their dual-rail pins can be reached by the router.

## Cells

| cell | family | inputs | outputs |
|---|---|---|---|
| xor2_cmos_1 | static CMOS | A B | X |
| xor2_cpl_1 | CPL with output inverters and a cross-coupled pMOS restorer | A A_N B B_N | X X_N |

Each cell lives in cells/CELL/ with its schematic (CELL.cdl), its KLayout layout macro (CELL.rb) and its description (CELL.toml). Everything else is built under build/. The committed views are what users take, and sign-off holds the LEF, Liberty and Verilog equal to a fresh build.

| view | path | made by |
|---|---|---|
| LEF abstract | lef/CELL.lef | `trpass layout` from the GDS |
| Liberty, typ (mos_tt, 1.20 V, 25 C) | lib/trpass_typ_1p20V_25C.lib | `trpass char` from the extracted netlist |
| Liberty, slow (mos_ss, 1.08 V, 125 C) | lib/trpass_slow_1p08V_125C.lib | `trpass char` from the extracted netlist |
| Verilog model | verilog/CELL.v | `trpass verilog` from the typ Liberty |
| datasheet | doc/datasheets/CELL.md | `trpass datasheet` from the committed views |

The macros draw with the template library, layout/template.rb, which places the SG13_dev PCells and shared-diffusion strips, returns each device's contact columns and gate edges, and draws contacts, pins and the row frame. tech/template.toml holds the row template, measured again from the kit's cells by the tests, and the one table of GDS layers that the macros, the LEF writer and the tests read.

## Set-up

The EDA tools are the ones on the machine: KLayout, Magic, netgen, ngspice 45, OpenROAD and Yosys, with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The project also needs `signoff`, the sign-off command installed on the machine, which judges every layout and view. Only a last line of `SIGNOFF PASS` from `signoff run signoff/trpass.toml` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which names every part not built yet.

On a fresh machine:

```
make report    # builds every cell and view, runs signoff and the write-margin benches
make test      # the project's own tests (pytest)
```

`make setup` (called by both) creates the virtual environment in build/venv with click, klayout, lark, liberty-parser, numpy, sympy and pytest from PyPI. `make views` builds the GDS and LEF, extracts every cell and characterises it at typ and slow, times every cell on a block's nets and writes the derate files (`make context`), and writes the Verilog. `make publish` copies the built LEF, Liberty, derate files and Verilog over the committed copies, writes reports/context.md and writes the datasheets again. `make bench` extracts every cell and runs the write-margin bench of each ratioed cell (one with a `[fanout]` table in its description), with the fan-out search, on its extracted netlist.

## Using the library in a block

A block on the ORFS ihp-sg13g2 platform takes the committed LEF and Liberty and the GDS that `make cells` builds. The platform builds `LIB_FILES` from the kit's library and `ADDITIONAL_TYP_LIBS` only, and silently ignores `ADDITIONAL_LIBS`, so the Liberty must go in by corner. The design's config.mk adds:

```
TRPASS = /path/to/trpass
export ADDITIONAL_LEFS = $(wildcard $(TRPASS)/lef/*.lef)
export ADDITIONAL_GDS = $(wildcard $(TRPASS)/build/gds/*.gds)
export ADDITIONAL_TYP_LIBS = $(TRPASS)/lib/trpass_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(TRPASS)/lib/trpass_slow_1p08V_125C.lib
export DONT_USE_CELLS += xor2_cmos_1 xor2_cpl_1
export SKIP_PIN_SWAP = 1
export POST_PDN_TCL = $(dir $(DESIGN_CONFIG))block_power.tcl
```

- Our cells are instantiated by the block's netlist and never chosen by synthesis or the resizer. DONT_USE_CELLS keeps them out of both, because OpenROAD finds `xor2_cmos_1` equivalent to `sg13g2_xor2_1` (our Liberty has no `cell_footprint`).
- The netlist drives every input of ours from `sg13g2_inv_1`, and makes a complement rail with one more inv_1 on the true rail's net (chain) or with its own inv_1 (pair). The fan-out limit and the derate below were measured with these drivers, so they must stay inv_1. `set_dont_touch` on our instances and on these inverters, in the SDC, keeps the resizer from sizing or buffering them.
- ORFS reads the block's SDC at synthesis and carries it to the later steps as written by `write_sdc`. A cell that is dont_touch at that point is left out of the power step's `global_connect` (ODB-0383), so its VDD and VSS pins get no net in the database. The POST_PDN_TCL hook connects them with the flag lifted for the call:

  ```
  set kept {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
      $inst setDoNotTouch 0
      lappend kept $inst
    }
  }
  global_connect
  foreach inst $kept {
    $inst setDoNotTouch 1
  }
  ```

- SKIP_PIN_SWAP=1 keeps the resizer from exchanging A and B of a dual-rail cell, which would leave the `_N` rail on the old pin.
- A pass-fed pin (A and A_N of xor2_cpl_1) carries a `fanout_load` of 7 / N, where N is the cell's fan-out limit (2 for xor2_cpl_1, stated in its description). N such pins and the inv_1 that makes the complement rail fit on one driver under the kit's `max_fanout` of 8, and one pin more is flagged. The SDC sets `set_max_fanout 8 [current_design]`, because OpenSTA takes the limit from the driver's library and a net driven from a port is otherwise not checked.
- The SDC sources the derate file of the corner that the run times, by absolute path, because the flow reads a copy of the SDC from its results folder. The flow times typ unless `CORNERS` is set, so a plain run sources lib/trpass_derate_typ_1p20V_25C.sdc, and a slow-corner STA with the slow libraries sources lib/trpass_derate_slow_1p08V_125C.sdc. Each file holds a late cell derate for every cell whose STA in a block's arrangement would otherwise be more than 10 % faster than the transistor level ("Characterisation", section Timing in context). The derate was fitted with one or two inv_1 on each output and one cell on each driver. Two xor2_cpl_1 on the same A and B drivers are still timed up to 23 % fast (miss:derate_shared_drivers on signoff/pending). In one STA session with both corners, a derate on a library cell of the second corner's library matched no instance and gave no warning, and a derate on the typ library's cell applied at both corners, so such a session cannot hold the slow derate.

A standalone `sta` run stops at `set_dont_touch`, so an SDC for it leaves those lines out.

## Command line

| command | what it does |
|---|---|
| `trpass layout CELL` | runs the cell's macro with `klayout -zz -r` and writes build/gds/CELL.gds and build/lef/CELL.lef |
| `trpass lef CELL` | writes build/lef/CELL.lef from build/gds/CELL.gds |
| `trpass check CELL --drc --lvs` | runs `signoff run signoff/trpass.toml --only drc,lvs` and passes its output and exit status through |
| `trpass extract CELL --pex magic` | runs `signoff extract signoff/trpass.toml CELL`, which writes build/extracted/CELL.spice |
| `trpass char CELL... --corner typ --corner slow` | characterises build/extracted/CELL.spice with ngspice in folders under build/char/, prints the core-minutes of each cell and corner, and writes build/lib/trpass_CORNER.lib with every cell of the project |
| `trpass verilog CELL...` | writes build/verilog/CELL.v from the typ Liberty |
| `trpass datasheet CELL... --lib-dir lib` | writes doc/datasheets/CELL.md and its layout picture |

## Documents

- "Design review" (doc/) holds the findings of the design reviews and the test or run that covers each.
- "xor2_cpl_1 sizing" (doc/) gives the sizes of xor2_cpl_1 and the write-margin bench figures behind them.
- "Characterisation" (doc/) describes how the Liberty tables are measured, with the run times.
- The datasheets (doc/datasheets/) give one page for each cell.

## Benches

The write-margin bench (benches/write_margin) serves every ratioed cell: a restorer, latch or cross-coupled load on a pass node that the pass path must overpower. It reads the pins, rail pairs and function from the cell's description and the pass network from its CDL, drives every pin through `sg13g2_inv_1`, and applies 3 sigma gate offsets to the devices that fight. signoff runs it on the extracted netlist as a `[[bench]]` with `[[spec]]` rows at the slow corner and at the project's own sf corner, at 125 C and -40 C.

The context bench (benches/context) times every cell on the nets that a block builds, each input from `sg13g2_inv_1`, a complement rail from one more inv_1 or from its own, and two inv_1 on each output. ngspice on the extracted netlist is compared with OpenSTA and our Liberty, and the bench writes lib/trpass_derate_CORNER.sdc, a late cell derate for every cell whose STA would otherwise be more than 10 % faster. signoff runs it as a `[[bench]]` with a `[[spec]]` row for each cell at typ and slow, and reports/context.md holds its tables.

The pin-load bench (benches/pin_load) finds the capacitance that gives `sg13g2_inv_1` the same 50 % delay as the pass-fed pins of xor2_cpl_1, at 1 and 4 pins, and compares it with the Liberty capacitance and signoff's window ("Characterisation", section Pass-fed pins).
