* regulated-cascode mirror ratio error, output resistance and compliance
vdd vdd 0 {vdd}
vss vss 0 0

* output held at the input's voltage (hold = 1) or at scale * vout (hold = 0)
vhold hold 0 0
vout vout 0 0.95
vscale scale 0 1

* nmos 1:1, 20 uA in
iref_n1x1 vdd n1x1_in 20u
xn1x1 n1x1_in n1x1_out vdd vss regulated_mirror_n1x1
bforce_n1x1 n1x1_force 0 v = v(hold) * v(n1x1_in) + (1 - v(hold)) * v(scale) * v(vout)
vprobe_n1x1 n1x1_force n1x1_out 0

* again into a diode-connected PMOS load sized as the track-and-hold's memory device
iref_n1x1_diode vdd n1x1_in_diode 20u
xn1x1_diode n1x1_in_diode n1x1_out_diode vdd vss regulated_mirror_n1x1
vload_n1x1 n1x1_load n1x1_out_diode 0
xload_n1x1 n1x1_load n1x1_load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8

.control
set num_threads=1

* The regulated mirror needs V_GS + V_DS,sat of M3 at its output, so the ratio is read
* at 0.95 V, inside the compliance at every corner, where the loop holds M2's drain at
* M1's. At the input's voltage M3 has no drain voltage left.
op
let n1x1_ratio_err_pct = 100 * abs(i(vprobe_n1x1) / 20e-6 - 1)
let n1x1_ratio_pct = 100 * (i(vprobe_n1x1) / 20e-6 - 1)
let n1x1_in_v = v(n1x1_in)
print n1x1_ratio_err_pct n1x1_ratio_pct n1x1_in_v

* ratio into the diode load, and the load's voltage
let n1x1_diode_err_pct = 100 * abs(i(vload_n1x1) / 20e-6 - 1)
let n1x1_load_v = v(n1x1_load)
print n1x1_diode_err_pct n1x1_load_v
set load_v = "$&n1x1_load_v"

* output at the input's voltage
alter vhold dc = 1
op
let n1x1_at_input_err_pct = 100 * abs(i(vprobe_n1x1) / 20e-6 - 1)
print n1x1_at_input_err_pct
alter vhold dc = 0

* output resistance, 0.9 V and 1.0 V
dc vout 0.9 1.0 0.1
let n1x1_iout = i(vprobe_n1x1)
let n1x1_rout_mohm = 0.1 / (n1x1_iout[1] - n1x1_iout[0]) / 1e6
print n1x1_rout_mohm

* compliance: the output swept from 0 V to the load's voltage in 500 steps, and the
* lowest voltage from which the current stays within 0.1 % of its value at the top
alter vout dc = $load_v
dc vscale 0 1 2m
let n1x1_sweep = i(vprobe_n1x1)
let n1x1_band = abs(n1x1_sweep / n1x1_sweep[length(n1x1_sweep) - 1] - 1) - 1e-3
meas dc n1x1_compliance_v find v(n1x1_force) when n1x1_band = 0 cross = last
.endc

.end
