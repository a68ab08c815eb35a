#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/bench/partner_load
mkdir -p "$run"

# The kit's MOS models are subcircuits, so the CDL's M lines become X lines.
sed -e '/^\*/d' -e 's/^M/XM/' -e 's/ m=1 / /' "$root/cells/xor2_cpl_1/xor2_cpl_1.cdl" > "$run/xor2_cpl_1.spice"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root/benches/partner_load/xor2_cpl_1.sp" "$run/"
cd "$run"
PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 ngspice -b xor2_cpl_1.sp > xor2_cpl_1.out 2>&1
grep -E '^(load_xn|x_fall|x_rise|xn_rise|xn_fall) = ' xor2_cpl_1.out
