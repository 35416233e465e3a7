* lone finger gm/I of each mirror pair's devices at their finger current
vsupply supply 0 {vdd}
vstep step 0 0

* Each finger is a diode at its current, and a copy of it has the diode's voltage on its
* drain and that voltage plus the step on its gate. The test writes the finger_* subcircuits
* from the extracted netlist and gives each current a sign, negative out of a PMOS diode.

* n1x1 input
iref_n1x1_in 0 gate_n1x1_in {current_n1x1_in}
xdiode_n1x1_in gate_n1x1_in gate_n1x1_in supply finger_n1x1_in
estep_n1x1_in bias_n1x1_in gate_n1x1_in step 0 1
ehold_n1x1_in held_n1x1_in 0 gate_n1x1_in 0 1
vsense_n1x1_in held_n1x1_in drain_n1x1_in 0
xcopy_n1x1_in drain_n1x1_in bias_n1x1_in supply finger_n1x1_in

* n1x1 output
iref_n1x1_out 0 gate_n1x1_out {current_n1x1_out}
xdiode_n1x1_out gate_n1x1_out gate_n1x1_out supply finger_n1x1_out
estep_n1x1_out bias_n1x1_out gate_n1x1_out step 0 1
ehold_n1x1_out held_n1x1_out 0 gate_n1x1_out 0 1
vsense_n1x1_out held_n1x1_out drain_n1x1_out 0
xcopy_n1x1_out drain_n1x1_out bias_n1x1_out supply finger_n1x1_out

* n1x4 input
iref_n1x4_in 0 gate_n1x4_in {current_n1x4_in}
xdiode_n1x4_in gate_n1x4_in gate_n1x4_in supply finger_n1x4_in
estep_n1x4_in bias_n1x4_in gate_n1x4_in step 0 1
ehold_n1x4_in held_n1x4_in 0 gate_n1x4_in 0 1
vsense_n1x4_in held_n1x4_in drain_n1x4_in 0
xcopy_n1x4_in drain_n1x4_in bias_n1x4_in supply finger_n1x4_in

* n1x4 output
iref_n1x4_out 0 gate_n1x4_out {current_n1x4_out}
xdiode_n1x4_out gate_n1x4_out gate_n1x4_out supply finger_n1x4_out
estep_n1x4_out bias_n1x4_out gate_n1x4_out step 0 1
ehold_n1x4_out held_n1x4_out 0 gate_n1x4_out 0 1
vsense_n1x4_out held_n1x4_out drain_n1x4_out 0
xcopy_n1x4_out drain_n1x4_out bias_n1x4_out supply finger_n1x4_out

* p1x1 input
iref_p1x1_in 0 gate_p1x1_in {current_p1x1_in}
xdiode_p1x1_in gate_p1x1_in gate_p1x1_in supply finger_p1x1_in
estep_p1x1_in bias_p1x1_in gate_p1x1_in step 0 1
ehold_p1x1_in held_p1x1_in 0 gate_p1x1_in 0 1
vsense_p1x1_in held_p1x1_in drain_p1x1_in 0
xcopy_p1x1_in drain_p1x1_in bias_p1x1_in supply finger_p1x1_in

* p1x1 output
iref_p1x1_out 0 gate_p1x1_out {current_p1x1_out}
xdiode_p1x1_out gate_p1x1_out gate_p1x1_out supply finger_p1x1_out
estep_p1x1_out bias_p1x1_out gate_p1x1_out step 0 1
ehold_p1x1_out held_p1x1_out 0 gate_p1x1_out 0 1
vsense_p1x1_out held_p1x1_out drain_p1x1_out 0
xcopy_p1x1_out drain_p1x1_out bias_p1x1_out supply finger_p1x1_out

* rg_n1x1 input
iref_rg_n1x1_in 0 gate_rg_n1x1_in {current_rg_n1x1_in}
xdiode_rg_n1x1_in gate_rg_n1x1_in gate_rg_n1x1_in supply finger_rg_n1x1_in
estep_rg_n1x1_in bias_rg_n1x1_in gate_rg_n1x1_in step 0 1
ehold_rg_n1x1_in held_rg_n1x1_in 0 gate_rg_n1x1_in 0 1
vsense_rg_n1x1_in held_rg_n1x1_in drain_rg_n1x1_in 0
xcopy_rg_n1x1_in drain_rg_n1x1_in bias_rg_n1x1_in supply finger_rg_n1x1_in

* rg_n1x1 output
iref_rg_n1x1_out 0 gate_rg_n1x1_out {current_rg_n1x1_out}
xdiode_rg_n1x1_out gate_rg_n1x1_out gate_rg_n1x1_out supply finger_rg_n1x1_out
estep_rg_n1x1_out bias_rg_n1x1_out gate_rg_n1x1_out step 0 1
ehold_rg_n1x1_out held_rg_n1x1_out 0 gate_rg_n1x1_out 0 1
vsense_rg_n1x1_out held_rg_n1x1_out drain_rg_n1x1_out 0
xcopy_rg_n1x1_out drain_rg_n1x1_out bias_rg_n1x1_out supply finger_rg_n1x1_out

.control
set num_threads=1

* gate 1 mV below, at and above the diode's voltage
dc vstep -1m 1m 1m
let step_low = v(step)[0]
let step_high = v(step)[2]
print step_low step_high
foreach slot n1x1_in n1x1_out n1x4_in n1x4_out p1x1_in p1x1_out rg_n1x1_in rg_n1x1_out
  let gate_$slot = v(gate_$slot)[1]
  let current_low_$slot = i(vsense_$slot)[0]
  let current_$slot = i(vsense_$slot)[1]
  let current_high_$slot = i(vsense_$slot)[2]
  print gate_$slot current_low_$slot current_$slot current_high_$slot
end
.endc

.end
