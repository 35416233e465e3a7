* lone device gm at the pair's side current, drain at the gate's voltage, source on the rail
vsupply supply 0 {vdd}
vstep step 0 0

* Each device is a diode at 10 uA, and a copy of it has the diode's voltage on its drain and
* that voltage plus the step on its gate. The test writes the lone_n and lone_p subcircuits
* from M1 of the written cells.

* nmos
iref_n supply gate_n 10u
xdiode_n gate_n gate_n 0 lone_n
estep_n bias_n gate_n step 0 1
ehold_n held_n 0 gate_n 0 1
vsense_n held_n drain_n 0
xcopy_n drain_n bias_n 0 lone_n

* pmos, its gate stepped down so that both currents rise with the step
iref_p gate_p 0 10u
xdiode_p gate_p gate_p supply lone_p
estep_p bias_p gate_p step 0 -1
ehold_p held_p 0 gate_p 0 1
vsense_p drain_p held_p 0
xcopy_p drain_p bias_p supply lone_p

.options reltol=1e-6

.control
set num_threads=1
dc vstep -1m 1m 1m
let n_gm_us = 1e6 * (i(vsense_n)[2] - i(vsense_n)[0]) / 2e-3
let p_gm_us = 1e6 * (i(vsense_p)[2] - i(vsense_p)[0]) / 2e-3
let n_current_ua = 1e6 * i(vsense_n)[1]
let p_current_ua = 1e6 * i(vsense_p)[1]
print n_gm_us p_gm_us n_current_ua p_current_ua
.endc

.end
