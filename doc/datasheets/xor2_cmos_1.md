<!-- Written by trpass datasheet from lib/trpass_typ_1p20V_25C.lib and lib/trpass_slow_1p08V_125C.lib. Do not edit. -->
# xor2_cmos_1

xor2_cmos_1 is a static CMOS cell. Two input inverters make A_N and B_N. The pull-down joins X to VSS through A or B_N in series with A_N or B, and the pull-up joins VDD to X through A or B in series with A_N or B_N, 12 transistors in all.

## Function

| output | function |
|---|---|
| X | `A ^ B` |

## Pins

| pin | direction | rise capacitance typ (fF) | fall capacitance typ (fF) | rise capacitance slow (fF) | fall capacitance slow (fF) | fanout_load | max_capacitance (fF) |
|---|---|---|---|---|---|---|---|
| A | input | 6.58 | 6.64 | 6.35 | 6.41 |  |  |
| B | input | 6.13 | 6.13 | 5.90 | 5.89 |  |  |
| X | output |  |  |  |  |  | 180.2 |

## Size

| transistors | width (um) | height (um) | area (um2) | sites of 0.48 um |
|---|---|---|---|---|
| 12 | 3.84 | 3.78 | 14.5152 | 8 |

![xor2_cmos_1 layout](xor2_cmos_1.png)

## Timing and energy

Each figure is the worst over the arcs of its output and edge, read at the second slew and the second load of the tables, an input slew of 0.0966 ns and a load of 0.01443 pF at both corners. The pin beside it is the related pin of that arc, or of every arc that ties.

| output | edge | corner | delay (ps) | pin | output slew (ps) | pin | internal energy (fJ) | pin |
|---|---|---|---|---|---|---|---|---|
| X | rise | typ | 183.2 | A | 166.7 | A | 12.10 | A |
| X | rise | slow | 273.7 | A | 257.3 | B | 9.63 | A |
| X | fall | typ | 156.2 | A | 115.3 | B | 12.15 | A |
| X | fall | slow | 235.4 | A | 188.4 | B | 9.65 | A |

## Timing in context

In a block every input is driven by `sg13g2_inv_1`, a complement rail comes from one more inv_1 on the true rail (chain) or from its own inv_1 (pair), and each output drives two inv_1. The context bench times that net on the extracted cell with ngspice and with OpenSTA, from the input of the driver to the output. The error is STA's delay over ngspice's less one, so a negative error is an optimistic STA. Each figure is the worst either way over both arrangements, every side state and both edges. The bound is that STA is never more than 10 % faster. The derated columns hold the late cell derate of lib/trpass_derate_CORNER.sdc, which a block's SDC sources.

| input | corner | STA fastest (%) | STA slowest (%) | derate | STA fastest, derated (%) | STA slowest, derated (%) | within the bound |
|---|---|---|---|---|---|---|---|
| A | typ | +4.8 | +13.8 | 1.00 | +4.8 | +13.8 | yes |
| A | slow | +3.7 | +11.8 | 1.00 | +3.7 | +11.8 | yes |
| B | typ | +2.9 | +12.8 | 1.00 | +2.9 | +12.8 | yes |
| B | slow | +1.3 | +10.7 | 1.00 | +1.3 | +10.7 | yes |

## Leakage

| state | typ (nW) | slow (nW) |
|---|---|---|
| `!A&!B` | 0.254 | 1.154 |
| `!A&B` | 0.224 | 0.824 |
| `A&!B` | 0.176 | 0.794 |
| `A&B` | 0.281 | 2.086 |
| cell mean | 0.233 | 1.215 |

## Sources

- Capacitance, timing, energy and leakage: lib/trpass_typ_1p20V_25C.lib and lib/trpass_slow_1p08V_125C.lib, written by `trpass char xor2_cmos_1 --corner typ --corner slow` on build/extracted/xor2_cmos_1.spice from `signoff extract`.
- Size: lef/xor2_cmos_1.lef, the LEF from `trpass layout xor2_cmos_1`.
- Transistor count: cells/xor2_cmos_1/xor2_cmos_1.cdl.
- Timing in context: the summary table of reports/context.md, which names its run.
- Layout picture: build/gds/xor2_cmos_1.gds from `trpass layout xor2_cmos_1`, drawn with the kit's layer properties.
