* the regulated mirror's output at the edge of its compliance
vsupply supply 0 {vdd}

* M3 with its gate on the highest reg the loop reaches and its source on mid lowered by
* the drop that moves the output 0.1 %, carrying the output current less 0.1 %
vgate_m3 gate_m3 0 {reg_max_v}
vmid_low mid_low 0 {mid_low_v}
iout_m3 supply drain_m3 {0.999 * current}
xm3 drain_m3 gate_m3 mid_low 0 m3

* M2 under M3 with the loop at that edge, the output on the load's voltage and on the
* input's voltage
vin in 0 {in_v}
vload held_load 0 {load_v}
vsense_load held_load drain_load 0
xm3_load drain_load gate_m3 mid_load 0 m3
xm2_load mid_load in 0 0 m2
vinput held_input 0 {in_v}
vsense_input held_input drain_input 0
xm3_input drain_input gate_m3 mid_input 0 m3
xm2_input mid_input in 0 0 m2

.control
set num_threads=1
op
let drain_m3_v = v(drain_m3)
let mid_load_v = v(mid_load)
let current_load = i(vsense_load)
let current_input = i(vsense_input)
print drain_m3_v mid_load_v current_load current_input
.endc

.end
