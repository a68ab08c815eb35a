<!-- Written by trpass datasheet from lib/trpass_typ_1p20V_25C.lib and lib/trpass_slow_1p08V_125C.lib. Do not edit. -->
# xor2_cpl_1

xor2_cpl_1 is a CPL cell. Four nMOS pass devices gated by B and B_N pass A or A_N onto the inner nodes N_X and N_XN, and an inverter on each inner node drives X and X_N. A cross-coupled pair of small pMOS devices pulls the high inner node up to VDD, 10 transistors in all.

## Function

| output | function |
|---|---|
| X | `A ^ B` |
| X_N | `!(A ^ B)` |

The function holds only while every rail pair (A and A_N, B and B_N) is complementary. The Verilog model drives every output to x otherwise.

## Pins

| pin | direction | rise capacitance typ (fF) | fall capacitance typ (fF) | rise capacitance slow (fF) | fall capacitance slow (fF) | fanout_load | max_capacitance (fF) |
|---|---|---|---|---|---|---|---|
| A | input | 4.76 | 7.19 | 4.66 | 7.13 | 3.5 |  |
| A_N | input | 5.20 | 7.48 | 5.10 | 7.43 | 3.5 |  |
| B | input | 3.15 | 3.15 | 3.08 | 3.08 |  |  |
| B_N | input | 2.80 | 2.80 | 2.73 | 2.73 |  |  |
| X | output |  |  |  |  |  | 300.0 |
| X_N | output |  |  |  |  |  | 300.0 |

The fall capacitance of A and A_N is their charge over swing over 1.30 ("Characterisation", section Pass-fed pins).

## Size

| transistors | width (um) | height (um) | area (um2) | sites of 0.48 um |
|---|---|---|---|---|
| 10 | 5.76 | 3.78 | 21.7728 | 12 |

![xor2_cpl_1 layout](xor2_cpl_1.png)

## Timing and energy

Each figure is the worst over the arcs of its output and edge, read at the second slew and the second load of the tables, an input slew of 0.0966 ns and a load of 0.0234 pF at both corners. The pin beside it is the related pin of that arc, or of every arc that ties.

| output | edge | corner | delay (ps) | pin | output slew (ps) | pin | internal energy (fJ) | pin |
|---|---|---|---|---|---|---|---|---|
| X | rise | typ | 150.2 | A A_N | 103.7 | B B_N | 8.07 | B |
| X | rise | slow | 211.5 | A A_N | 160.7 | B B_N | 6.31 | B |
| X | fall | typ | 227.0 | B B_N | 102.7 | A A_N | 7.95 | B |
| X | fall | slow | 350.5 | B B_N | 168.9 | A A_N | 6.18 | B |
| X_N | rise | typ | 150.1 | A A_N | 103.6 | B B_N | 7.95 | B |
| X_N | rise | slow | 211.4 | A A_N | 160.6 | B B_N | 6.18 | B |
| X_N | fall | typ | 227.8 | B B_N | 102.8 | A A_N | 8.07 | B |
| X_N | fall | slow | 352.0 | B B_N | 169.1 | A A_N | 6.31 | B |

## Timing in context

In a block every input is driven by `sg13g2_inv_1`, a complement rail comes from one more inv_1 on the true rail (chain) or from its own inv_1 (pair), and each output drives two inv_1. The context bench times that net on the extracted cell with ngspice and with OpenSTA, from the input of the driver to the output. The error is STA's delay over ngspice's less one, so a negative error is an optimistic STA. Each figure is the worst either way over both arrangements, every side state and both edges. The bound is that STA is never more than 10 % faster. The derated columns hold the late cell derate of lib/trpass_derate_CORNER.sdc, which a block's SDC sources.

| input | corner | STA fastest (%) | STA slowest (%) | derate | STA fastest, derated (%) | STA slowest, derated (%) | within the bound |
|---|---|---|---|---|---|---|---|
| A A_N | typ | -2.9 | +35.1 | 1.19 | +9.4 | +46.2 | yes |
| A A_N | slow | -4.1 | +33.7 | 1.23 | +11.0 | +47.0 | yes |
| B B_N | typ | -20.2 | +2.9 | 1.19 | -9.8 | +11.8 | yes |
| B B_N | slow | -22.5 | +2.8 | 1.23 | -9.8 | +13.8 | yes |

## Leakage

| state | typ (pW) | slow (pW) |
|---|---|---|
| `!A&A_N&!B&B_N` | 186.7 | 918.6 |
| `!A&A_N&B&!B_N` | 186.7 | 918.6 |
| `A&!A_N&!B&B_N` | 186.7 | 918.6 |
| `A&!A_N&B&!B_N` | 186.7 | 918.6 |
| cell mean | 186.7 | 918.6 |

## Sources

- Capacitance, timing, energy and leakage: lib/trpass_typ_1p20V_25C.lib and lib/trpass_slow_1p08V_125C.lib, written by `trpass char xor2_cpl_1 --corner typ --corner slow` on build/extracted/xor2_cpl_1.spice from `signoff extract`.
- Size: lef/xor2_cpl_1.lef, the LEF from `trpass layout xor2_cpl_1`.
- Transistor count: cells/xor2_cpl_1/xor2_cpl_1.cdl.
- Timing in context: the summary table of reports/context.md, which names its run.
- Layout picture: build/gds/xor2_cpl_1.gds from `trpass layout xor2_cpl_1`, drawn with the kit's layer properties.
