* simple mirror ratio error and output resistance
vdd vdd 0 {vdd}
vss vss 0 0

* output held at the input's voltage (hold = 1) or at vout from the rail (hold = 0)
vhold hold 0 1
vout vout 0 0.9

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

* each output again into a diode-connected load of the other polarity, sized as the
* input device of the kit's 1:1 mirror of that polarity
xn1x1_diode n1x1_in_diode n1x1_out_diode vss simple_mirror_n1x1
iref_n1x1_diode vdd n1x1_in_diode 20u
vload_n1x1 n1x1_load n1x1_out_diode 0
xload_n1x1 n1x1_load n1x1_load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8

xn1x4_diode n1x4_in_diode n1x4_out_diode vss simple_mirror_n1x4
iref_n1x4_diode vdd n1x4_in_diode 5u
vload_n1x4 n1x4_load n1x4_out_diode 0
xload_n1x4 n1x4_load n1x4_load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8

xp1x1_diode p1x1_in_diode p1x1_out_diode vdd simple_mirror_p1x1
iref_p1x1_diode p1x1_in_diode vss 20u
vload_p1x1 p1x1_out_diode p1x1_load 0
xload_p1x1 p1x1_load p1x1_load vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4

.control
set num_threads=1

* ratio at matched vds
op
let n1x1_ratio_err_pct = 100 * abs(i(vprobe_n1x1) / 20e-6 - 1)
let n1x4_ratio_err_pct = 100 * abs(i(vprobe_n1x4) / (4 * 5e-6) - 1)
let p1x1_ratio_err_pct = 100 * abs(i(vprobe_p1x1) / 20e-6 - 1)
print n1x1_ratio_err_pct n1x4_ratio_err_pct p1x1_ratio_err_pct

* signed ratio error, for the mismatch rows
let n1x1_ratio_pct = 100 * (i(vprobe_n1x1) / 20e-6 - 1)
let n1x4_ratio_pct = 100 * (i(vprobe_n1x4) / (4 * 5e-6) - 1)
let p1x1_ratio_pct = 100 * (i(vprobe_p1x1) / 20e-6 - 1)
print n1x1_ratio_pct n1x4_ratio_pct p1x1_ratio_pct

* ratio into the diode loads, and both diode voltages from the rail
let n1x1_diode_err_pct = 100 * abs(i(vload_n1x1) / 20e-6 - 1)
let n1x4_diode_err_pct = 100 * abs(i(vload_n1x4) / (4 * 5e-6) - 1)
let p1x1_diode_err_pct = 100 * abs(i(vload_p1x1) / 20e-6 - 1)
print n1x1_diode_err_pct n1x4_diode_err_pct p1x1_diode_err_pct
let n1x1_in_v = v(n1x1_in_diode)
let n1x1_load_v = v(n1x1_load)
let n1x4_in_v = v(n1x4_in_diode)
let n1x4_load_v = v(n1x4_load)
let p1x1_in_v = v(vdd) - v(p1x1_in_diode)
let p1x1_load_v = v(vdd) - v(p1x1_load)
print n1x1_in_v n1x1_load_v n1x4_in_v n1x4_load_v p1x1_in_v p1x1_load_v

* output resistance, 0.9 V and 1.0 V from the rail
alter vhold dc = 0
dc vout 0.9 1.0 0.1
let n1x1_iout = i(vprobe_n1x1)
let n1x4_iout = i(vprobe_n1x4)
let p1x1_iout = i(vprobe_p1x1)
let n1x1_rout_kohm = 0.1 / (n1x1_iout[1] - n1x1_iout[0]) / 1e3
let n1x4_rout_kohm = 0.1 / (n1x4_iout[1] - n1x4_iout[0]) / 1e3
let p1x1_rout_kohm = 0.1 / (p1x1_iout[1] - p1x1_iout[0]) / 1e3
print n1x1_rout_kohm n1x4_rout_kohm p1x1_rout_kohm
.endc

.end
