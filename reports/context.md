# Timing in context

Run: `build/venv/bin/python benches/context/run.py --cell xor2_cmos_1 --cell xor2_cpl_1 --corner typ --corner slow --lib-dir build/lib --netlist-dir build/extracted --report reports/context.md --fresh` at commit 4d57098, 0.2 min on 8 workers.

| file | sha256 |
|---|---|
| /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib | 7677a891 |
| build/lib/trpass_typ_1p20V_25C.lib | 6194f822 |
| /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib | 1ac6a030 |
| build/lib/trpass_slow_1p08V_125C.lib | 4d9f894d |
| build/extracted/xor2_cmos_1.spice | 236acc4d |
| build/extracted/xor2_cpl_1.spice | e94f4ed7 |

Every input pin is driven by sg13g2_inv_1 from an ideal ramp of 20 ps, rail to rail (12 ps of input transition in STA), and each output carries two sg13g2_inv_1. In the chain arrangement the complement rail comes from the true rail through one more inv_1, and in the pair arrangement from its own inv_1, whose input ramps the other way at the same moment. A delay runs from the switching driver's input at 50 % to the output at 50 %, and its error is STA / ngspice - 1, so a negative error means that STA is faster. An arc is within the bound when its error is at least -10 %.

The stages are the arrival at the switching pin, at its complement, and the cell stage from the pin (named) through which STA's latest path enters the cell, in both tools from the driver's input.

## xor2_cmos_1 at typ

| pair | side | input | output | chain = pair: ngspice (ps) | chain = pair: STA (ps) | chain = pair: error (%) | chain = pair: ngspice stages (ps) | chain = pair: STA stages (ps) |
|---|---|---|---|---|---|---|---|---|
| A | B=0 | rise | X rise | 136.9 | 146.3 | +6.85 | 26.6 / - / 110.3 (A) | 34.5 / - / 111.8 (A) |
| A | B=0 | fall | X fall | 110.1 | 124.1 | +12.78 | 22.4 / - / 87.6 (A) | 30.8 / - / 93.3 (A) |
| A | B=1 | rise | X fall | 90.0 | 94.9 | +5.36 | 26.4 / - / 63.6 (A) | 34.5 / - / 60.4 (A) |
| A | B=1 | fall | X rise | 100.9 | 114.7 | +13.74 | 23.0 / - / 77.8 (A) | 30.8 / - / 83.9 (A) |
| B | A=0 | rise | X rise | 125.3 | 134.0 | +6.99 | 26.3 / - / 99.0 (B) | 33.2 / - / 100.8 (B) |
| B | A=0 | fall | X fall | 105.4 | 115.2 | +9.32 | 23.0 / - / 82.4 (B) | 29.7 / - / 85.5 (B) |
| B | A=1 | rise | X fall | 95.5 | 99.7 | +4.35 | 25.9 / - / 69.6 (B) | 33.2 / - / 66.4 (B) |
| B | A=1 | fall | X rise | 101.1 | 113.9 | +12.66 | 22.7 / - / 78.4 (B) | 29.7 / - / 84.3 (B) |

Every one of the 8 arcs is within the bound without a derate.

## xor2_cmos_1 at slow

| pair | side | input | output | chain = pair: ngspice (ps) | chain = pair: STA (ps) | chain = pair: error (%) | chain = pair: ngspice stages (ps) | chain = pair: STA stages (ps) |
|---|---|---|---|---|---|---|---|---|
| A | B=0 | rise | X rise | 210.9 | 223.0 | +5.76 | 38.6 / - / 172.3 (A) | 49.4 / - / 173.6 (A) |
| A | B=0 | fall | X fall | 174.5 | 194.3 | +11.34 | 33.5 / - / 141.0 (A) | 45.4 / - / 148.8 (A) |
| A | B=1 | rise | X fall | 139.7 | 145.6 | +4.20 | 38.3 / - / 101.4 (A) | 49.4 / - / 96.2 (A) |
| A | B=1 | fall | X rise | 155.8 | 174.2 | +11.79 | 34.3 / - / 121.5 (A) | 45.4 / - / 128.7 (A) |
| B | A=0 | rise | X rise | 192.8 | 203.8 | +5.72 | 38.0 / - / 154.8 (B) | 47.4 / - / 156.4 (B) |
| B | A=0 | fall | X fall | 165.9 | 178.9 | +7.84 | 34.3 / - / 131.6 (B) | 43.5 / - / 135.4 (B) |
| B | A=1 | rise | X fall | 149.3 | 153.4 | +2.71 | 37.5 / - / 111.8 (B) | 47.4 / - / 105.9 (B) |
| B | A=1 | fall | X rise | 156.2 | 172.8 | +10.61 | 33.8 / - / 122.4 (B) | 43.5 / - / 129.3 (B) |

Every one of the 8 arcs is within the bound without a derate.

## xor2_cpl_1 at typ

| pair | side | input | output | chain: ngspice (ps) | chain: STA (ps) | chain: error (%) | chain: ngspice stages (ps) | chain: STA stages (ps) | pair: ngspice (ps) | pair: STA (ps) | pair: error (%) | pair: ngspice stages (ps) | pair: STA stages (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | B=0 | rise | X rise | 148.5 | 149.9 | +0.96 | 34.8 / 63.8 / 84.7 (A_N) | 38.5 / 80.7 / 69.2 (A_N) | 96.0 | 99.4 | +3.59 | 28.0 / 16.8 / 79.1 (A_N) | 29.4 / 32.7 / 66.7 (A_N) |
| A | B=0 | rise | X_N fall | 210.9 | 208.3 | -1.23 | 34.8 / 63.8 / 147.1 (A_N) | 38.5 / 80.7 / 127.7 (A_N) | 163.0 | 158.3 | -2.85 | 28.0 / 16.8 / 146.1 (A_N) | 29.4 / 32.7 / 125.6 (A_N) |
| A | B=0 | fall | X fall | 186.0 | 204.9 | +10.16 | 22.6 / 72.5 / 113.5 (A_N) | 39.3 / 77.3 / 127.6 (A_N) | 161.5 | 157.3 | -2.56 | 16.9 / 28.6 / 144.5 (A) | 32.0 / 30.6 / 125.3 (A) |
| A | B=0 | fall | X_N rise | 112.9 | 146.3 | +29.64 | 22.6 / 72.5 / 40.4 (A_N) | 39.3 / 77.3 / 69.0 (A_N) | 94.5 | 98.2 | +3.93 | 16.9 / 28.6 / 77.6 (A) | 32.0 / 30.6 / 66.2 (A) |
| A | B=1 | rise | X fall | 205.3 | 206.5 | +0.57 | 35.1 / 63.7 / 141.7 (A_N) | 38.5 / 80.7 / 125.8 (A_N) | 159.6 | 156.6 | -1.89 | 27.0 / 16.7 / 142.9 (A_N) | 29.4 / 32.7 / 123.9 (A_N) |
| A | B=1 | rise | X_N rise | 145.3 | 149.2 | +2.67 | 35.1 / 63.7 / 81.6 (A_N) | 38.5 / 80.7 / 68.5 (A_N) | 93.4 | 98.7 | +5.67 | 27.0 / 16.7 / 76.7 (A_N) | 29.4 / 32.7 / 66.0 (A_N) |
| A | B=1 | fall | X rise | 110.6 | 145.1 | +31.18 | 22.6 / 69.3 / 41.3 (A_N) | 39.3 / 77.3 / 67.8 (A_N) | 92.0 | 97.0 | +5.50 | 17.0 / 27.4 / 75.0 (A) | 32.0 / 30.6 / 65.0 (A) |
| A | B=1 | fall | X_N fall | 180.8 | 203.5 | +12.54 | 22.6 / 69.3 / 111.5 (A_N) | 39.3 / 77.3 / 126.2 (A_N) | 158.2 | 156.0 | -1.37 | 17.0 / 27.4 / 141.2 (A) | 32.0 / 30.6 / 123.9 (A) |
| B | A=0 | rise | X rise | 119.9 | 122.5 | +2.17 | 28.2 / 59.4 / 60.5 (B_N) | 34.0 / 62.0 / 60.4 (B_N) | 102.9 | 86.1 | -16.36 | 22.3 / 19.4 / 80.6 (B) | 24.9 / 22.2 / 61.1 (B) |
| B | A=0 | rise | X_N fall | 194.4 | 186.8 | -3.90 | 28.2 / 59.4 / 135.0 (B_N) | 34.0 / 62.0 / 124.8 (B_N) | 171.6 | 150.5 | -12.27 | 22.3 / 19.4 / 149.3 (B) | 24.9 / 22.2 / 125.6 (B) |
| B | A=0 | fall | X fall | 204.8 | 183.6 | -10.34 | 24.8 / 52.8 / 152.0 (B_N) | 30.3 / 57.7 / 126.0 (B_N) | 170.9 | 148.5 | -13.09 | 19.9 / 21.6 / 149.3 (B_N) | 23.0 / 23.9 / 124.6 (B_N) |
| B | A=0 | fall | X_N rise | 135.6 | 119.6 | -11.78 | 24.8 / 52.8 / 82.8 (B_N) | 30.3 / 57.7 / 62.0 (B_N) | 102.0 | 84.7 | -16.97 | 19.9 / 21.6 / 80.4 (B_N) | 23.0 / 23.9 / 60.7 (B_N) |
| B | A=1 | rise | X fall | 199.9 | 187.7 | -6.12 | 28.1 / 60.0 / 139.9 (B_N) | 34.0 / 62.0 / 125.7 (B_N) | 174.4 | 151.4 | -13.22 | 22.3 / 19.3 / 152.1 (B) | 24.9 / 22.2 / 126.4 (B) |
| B | A=1 | rise | X_N rise | 127.1 | 123.9 | -2.50 | 28.1 / 60.0 / 67.0 (B_N) | 34.0 / 62.0 / 61.8 (B_N) | 106.0 | 87.5 | -17.46 | 22.3 / 19.3 / 83.7 (B) | 24.9 / 22.2 / 62.5 (B) |
| B | A=1 | fall | X rise | 142.6 | 120.6 | -15.39 | 24.8 / 52.8 / 89.8 (B_N) | 30.3 / 57.7 / 63.0 (B_N) | 105.2 | 85.7 | -18.54 | 19.9 / 21.6 / 83.6 (B_N) | 23.0 / 23.9 / 61.7 (B_N) |
| B | A=1 | fall | X_N fall | 211.3 | 185.1 | -12.38 | 24.8 / 52.8 / 158.5 (B_N) | 30.3 / 57.7 / 127.5 (B_N) | 174.5 | 150.0 | -14.05 | 19.9 / 21.6 / 153.0 (B_N) | 23.0 / 23.9 / 126.1 (B_N) |

12 of 32 arcs are past the bound without a derate, the worst -18.5 % (pair_b_a1, B fall, X). The least late cell derate that brings every arc within it by calculation is 1.15.

## xor2_cpl_1 at slow

| pair | side | input | output | chain: ngspice (ps) | chain: STA (ps) | chain: error (%) | chain: ngspice stages (ps) | chain: STA stages (ps) | pair: ngspice (ps) | pair: STA (ps) | pair: error (%) | pair: ngspice stages (ps) | pair: STA stages (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | B=0 | rise | X rise | 233.8 | 235.0 | +0.53 | 50.8 / 97.6 / 136.2 (A_N) | 55.3 / 124.4 / 110.7 (A_N) | 152.6 | 155.6 | +1.99 | 40.5 / 24.9 / 127.8 (A_N) | 42.0 / 49.2 / 106.4 (A_N) |
| A | B=0 | rise | X_N fall | 348.3 | 340.9 | -2.12 | 50.8 / 97.6 / 250.7 (A_N) | 55.3 / 124.4 / 216.5 (A_N) | 273.7 | 262.6 | -4.05 | 40.5 / 24.9 / 248.8 (A_N) | 42.0 / 49.2 / 213.3 (A_N) |
| A | B=0 | fall | X fall | 310.1 | 336.4 | +8.49 | 33.8 / 113.9 / 196.2 (A_N) | 59.2 / 121.1 / 215.3 (A_N) | 270.7 | 260.6 | -3.73 | 25.0 / 41.4 / 245.8 (A) | 48.1 / 43.9 / 212.5 (A) |
| A | B=0 | fall | X_N rise | 179.4 | 230.1 | +28.22 | 33.8 / 113.9 / 65.6 (A_N) | 59.2 / 121.1 / 109.0 (A_N) | 150.1 | 153.5 | +2.26 | 25.0 / 41.4 / 125.1 (A) | 48.1 / 43.9 / 105.4 (A) |
| A | B=1 | rise | X fall | 339.1 | 337.8 | -0.37 | 51.2 / 97.4 / 241.7 (A_N) | 55.3 / 124.4 / 213.5 (A_N) | 267.7 | 259.6 | -3.03 | 39.1 / 24.6 / 243.1 (A_N) | 42.0 / 49.2 / 210.4 (A_N) |
| A | B=1 | rise | X_N rise | 228.6 | 233.8 | +2.30 | 51.2 / 97.4 / 131.2 (A_N) | 55.3 / 124.4 / 109.5 (A_N) | 148.3 | 154.4 | +4.15 | 39.1 / 24.6 / 123.7 (A_N) | 42.0 / 49.2 / 105.2 (A_N) |
| A | B=1 | fall | X rise | 175.6 | 228.1 | +29.93 | 33.8 / 109.0 / 66.6 (A_N) | 59.2 / 121.1 / 107.0 (A_N) | 145.9 | 151.5 | +3.81 | 25.0 / 39.7 / 120.9 (A) | 48.1 / 43.9 / 103.4 (A) |
| A | B=1 | fall | X_N fall | 301.9 | 334.2 | +10.72 | 33.8 / 109.0 / 192.9 (A_N) | 59.2 / 121.1 / 213.1 (A_N) | 265.8 | 258.6 | -2.72 | 25.0 / 39.7 / 240.8 (A) | 48.1 / 43.9 / 210.5 (A) |
| B | A=0 | rise | X rise | 185.8 | 189.4 | +1.90 | 41.0 / 91.0 / 94.9 (B_N) | 48.4 / 93.6 / 95.8 (B_N) | 160.8 | 130.8 | -18.65 | 32.2 / 28.7 / 128.6 (B) | 35.1 / 31.8 / 95.8 (B) |
| B | A=0 | rise | X_N fall | 318.1 | 304.8 | -4.19 | 41.0 / 91.0 / 227.2 (B_N) | 48.4 / 93.6 / 211.2 (B_N) | 284.5 | 246.3 | -13.45 | 32.2 / 28.7 / 252.3 (B) | 35.1 / 31.8 / 211.2 (B) |
| B | A=0 | fall | X fall | 339.0 | 299.6 | -11.61 | 37.2 / 82.3 / 256.7 (B_N) | 44.1 / 87.3 / 212.3 (B_N) | 283.2 | 243.0 | -14.19 | 29.7 / 31.1 / 252.1 (B_N) | 33.1 / 33.5 / 209.5 (B_N) |
| B | A=0 | fall | X_N rise | 214.7 | 185.1 | -13.80 | 37.2 / 82.3 / 132.4 (B_N) | 44.1 / 87.3 / 97.8 (B_N) | 159.4 | 128.6 | -19.33 | 29.7 / 31.1 / 128.3 (B_N) | 33.1 / 33.5 / 95.1 (B_N) |
| B | A=1 | rise | X fall | 327.1 | 306.3 | -6.35 | 40.9 / 92.0 / 235.1 (B_N) | 48.4 / 93.6 / 212.7 (B_N) | 288.9 | 247.8 | -14.25 | 32.3 / 28.7 / 256.7 (B) | 35.1 / 31.8 / 212.7 (B) |
| B | A=1 | rise | X_N rise | 197.9 | 191.9 | -3.05 | 40.9 / 92.0 / 105.9 (B_N) | 48.4 / 93.6 / 98.2 (B_N) | 166.0 | 133.3 | -19.67 | 32.3 / 28.7 / 133.7 (B) | 35.1 / 31.8 / 98.3 (B) |
| B | A=1 | fall | X rise | 226.4 | 186.8 | -17.49 | 37.1 / 82.3 / 144.1 (B_N) | 44.1 / 87.3 / 99.5 (B_N) | 164.8 | 130.4 | -20.87 | 29.6 / 31.1 / 133.7 (B_N) | 33.1 / 33.5 / 96.9 (B_N) |
| B | A=1 | fall | X_N fall | 350.1 | 302.3 | -13.64 | 37.1 / 82.3 / 267.8 (B_N) | 44.1 / 87.3 / 215.0 (B_N) | 289.6 | 245.7 | -15.13 | 29.6 / 31.1 / 258.4 (B_N) | 33.1 / 33.5 / 212.2 (B_N) |

12 of 32 arcs are past the bound without a derate, the worst -20.9 % (pair_b_a1, B fall, X). The least late cell derate that brings every arc within it by calculation is 1.19.

## Derate

- build/lib/trpass_derate_typ_1p20V_25C.sdc
- build/lib/trpass_derate_slow_1p08V_125C.sdc

The derated columns come from OpenSTA with the derate file read by `read_sdc`. Every arc is within the bound with it.

## Summary

| cell | corner | input | STA fastest (%) | STA slowest (%) | derate | STA fastest, derated (%) | STA slowest, derated (%) |
|---|---|---|---|---|---|---|---|
| xor2_cmos_1 | typ | A | +5.4 | +13.7 | 1.00 | +5.4 | +13.7 |
| xor2_cmos_1 | typ | B | +4.3 | +12.7 | 1.00 | +4.3 | +12.7 |
| xor2_cmos_1 | slow | A | +4.2 | +11.8 | 1.00 | +4.2 | +11.8 |
| xor2_cmos_1 | slow | B | +2.7 | +10.6 | 1.00 | +2.7 | +10.6 |
| xor2_cpl_1 | typ | A | -2.8 | +31.2 | 1.15 | +7.8 | +40.4 |
| xor2_cpl_1 | typ | B | -18.5 | +2.2 | 1.15 | -9.7 | +9.7 |
| xor2_cpl_1 | slow | A | -4.1 | +29.9 | 1.19 | +9.5 | +41.5 |
| xor2_cpl_1 | slow | B | -20.9 | +1.9 | 1.19 | -9.7 | +11.7 |
