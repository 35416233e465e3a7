* capacitor array group capacitance and ratio error on SG13G2
vss vss 0 0

* 1 V AC on each top plate at half the supply, every bottom plate at ground through its own probe
vtop_a11 a11_top 0 dc {vdd / 2} ac 1
xa11 a11_top a11_b0 a11_b1 vss cap_array_1x1
vb0_a11 a11_b0 0 0
vb1_a11 a11_b1 0 0

vtop_a124 a124_top 0 dc {vdd / 2} ac 1
xa124 a124_top a124_b0 a124_b1 a124_b2 vss cap_array_1x2x4
vb0_a124 a124_b0 0 0
vb1_a124 a124_b1 0 0
vb2_a124 a124_b2 0 0

.control
set num_threads=1

* at 1 MHz the series resistance of plates and wiring is far below 1/(wC)
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let a11_c0_ff = abs(i(vb0_a11)) / w * 1e15
let a11_c1_ff = abs(i(vb1_a11)) / w * 1e15
let a124_c0_ff = abs(i(vb0_a124)) / w * 1e15
let a124_c1_ff = abs(i(vb1_a124)) / w * 1e15
let a124_c2_ff = abs(i(vb2_a124)) / w * 1e15
print a11_c0_ff a11_c1_ff a124_c0_ff a124_c1_ff a124_c2_ff

* ratio error of each group against group 0, in % of the ideal ratio
let a11_ratio1_err_pct = 100 * (a11_c1_ff / a11_c0_ff - 1)
let a124_ratio1_err_pct = 100 * (a124_c1_ff / (2 * a124_c0_ff) - 1)
let a124_ratio2_err_pct = 100 * (a124_c2_ff / (4 * a124_c0_ff) - 1)
print a11_ratio1_err_pct a124_ratio1_err_pct a124_ratio2_err_pct
.endc

.end
