* simple mirror ratio error and output resistance on SG13G2
vdd vdd 0 {vdd}
vss vss 0 0

* output held at the input's voltage (hold = 1) or at vout from the rail (hold = 0)
vhold hold 0 1
vout vout 0 0.5

* nmos 1:1, 20 uA in
iref_n1x1 vdd n1x1_in 20u
xn1x1 n1x1_in n1x1_out vss simple_mirror_n1x1
bforce_n1x1 n1x1_force 0 v = v(hold) * v(n1x1_in) + (1 - v(hold)) * v(vout)
vprobe_n1x1 n1x1_force n1x1_out 0

* nmos 1:4, 5 uA in
iref_n1x4 vdd n1x4_in 5u
xn1x4 n1x4_in n1x4_out vss simple_mirror_n1x4
bforce_n1x4 n1x4_force 0 v = v(hold) * v(n1x4_in) + (1 - v(hold)) * v(vout)
vprobe_n1x4 n1x4_force n1x4_out 0

* pmos 1:1, 20 uA out of the input
iref_p1x1 p1x1_in vss 20u
xp1x1 p1x1_in p1x1_out vdd simple_mirror_p1x1
bforce_p1x1 p1x1_force 0 v = v(hold) * v(p1x1_in) + (1 - v(hold)) * (v(vdd) - v(vout))
vprobe_p1x1 p1x1_out p1x1_force 0

.control
set num_threads=1

* ratio at matched vds
op
let n1x1_ratio_err_pct = 100 * abs(i(vprobe_n1x1) / 20e-6 - 1)
let n1x4_ratio_err_pct = 100 * abs(i(vprobe_n1x4) / (4 * 5e-6) - 1)
let p1x1_ratio_err_pct = 100 * abs(i(vprobe_p1x1) / 20e-6 - 1)
print n1x1_ratio_err_pct n1x4_ratio_err_pct p1x1_ratio_err_pct

* output resistance, 0.5 V and 0.6 V from the rail
alter vhold dc = 0
dc vout 0.5 0.6 0.1
let n1x1_iout = i(vprobe_n1x1)
let n1x4_iout = i(vprobe_n1x4)
let p1x1_iout = i(vprobe_p1x1)
let n1x1_rout_kohm = 0.1 / (n1x1_iout[1] - n1x1_iout[0]) / 1e3
let n1x4_rout_kohm = 0.1 / (n1x4_iout[1] - n1x4_iout[0]) / 1e3
let p1x1_rout_kohm = 0.1 / (p1x1_iout[1] - p1x1_iout[0]) / 1e3
print n1x1_rout_kohm n1x4_rout_kohm p1x1_rout_kohm
.endc

.end
