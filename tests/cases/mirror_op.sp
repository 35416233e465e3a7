* cascode and regulated mirrors at 20 uA, and a lone lower device of each polarity
vsupply supply 0 {vdd}

* nmos cascode, output held at the input's voltage
iref_cascode_n supply cascode_n_in {iin}
xcascode_n cascode_n_in cascode_n_out 0 cascode_mirror_n1x1
ehold_cascode_n cascode_n_hold 0 cascode_n_in 0 1
vprobe_cascode_n cascode_n_hold cascode_n_out 0

* pmos cascode, iin out of the input
iref_cascode_p cascode_p_in 0 {iin}
xcascode_p cascode_p_in cascode_p_out supply cascode_mirror_p1x1
ehold_cascode_p cascode_p_hold 0 cascode_p_in 0 1
vprobe_cascode_p cascode_p_out cascode_p_hold 0

* regulated mirror, MK and MA read through the probes in the test's copy of the netlist.
* The output is held at two thirds of vdd, inside its compliance on both kits, because at the
* input's voltage M3 would work in triode and the loop would drive MC's drain up to vdd.
iref_regulated supply regulated_in {iin}
xregulated regulated_in regulated_out supply 0 regulated_mirror_n1x1
vhold_regulated regulated_hold 0 {2 * vdd / 3}
vprobe_regulated regulated_hold regulated_out 0

* lone lower devices as diodes at iin plus the step
vstep step 0 0
iref_lower_n supply lower_n_gate {iin}
gstep_lower_n supply lower_n_gate step 0 1
xlower_n lower_n_gate lower_n_gate 0 0 lower_n
iref_lower_p lower_p_gate 0 {iin}
gstep_lower_p lower_p_gate 0 step 0 1
xlower_p lower_p_gate lower_p_gate supply supply lower_p

.control
set num_threads=1

* operating point
op
let cascode_n_vds4 = v(xcascode_n.mid_in)
let cascode_p_vds4 = v(supply) - v(xcascode_p.mid_in)
let cascode_n_out_i = i(vprobe_cascode_n)
let cascode_p_out_i = i(vprobe_cascode_p)
print cascode_n_vds4 cascode_p_vds4 cascode_n_out_i cascode_p_out_i
let regulated_ik = i(v.xregulated.vprobe_mk)
let regulated_ia = i(v.xregulated.vprobe_ma)
let regulated_out_i = i(vprobe_regulated)
print regulated_ik regulated_ia regulated_out_i
let lower_n_vgs = v(lower_n_gate)
let lower_p_vgs = v(supply) - v(lower_p_gate)
print lower_n_vgs lower_p_vgs

* lone devices 0.1 uA below and above iin
dc vstep -0.1u 0.1u 0.1u
let step_low = v(step)[0]
let step_high = v(step)[2]
let lower_n_vgs_low = v(lower_n_gate)[0]
let lower_n_vgs_high = v(lower_n_gate)[2]
let lower_p_vgs_low = v(supply)[0] - v(lower_p_gate)[0]
let lower_p_vgs_high = v(supply)[2] - v(lower_p_gate)[2]
print step_low step_high lower_n_vgs_low lower_n_vgs_high lower_p_vgs_low lower_p_vgs_high

* last line, so that a log cut short fails
let end_of_figures = 1
print end_of_figures
.endc

.end
