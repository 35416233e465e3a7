* lone devices of the regulated mirror at their hand operating points
vsupply supply 0 {vdd}
vstep step 0 0
vswing swing 0 0

* The test writes one subcircuit for every device of the cell (m1, m2, m3, mk, ma, mb, mc)
* and the bench's load, and gives the input current, I_K and the output voltage as
* parameters. M1, MB, M3 and the load set the nodes in, kbias and reg, and every other
* device is a lone copy with its terminals on those voltages. A copy with the step in a
* terminal gives that terminal's conductance from a 2 mV sweep.

* M1 and MB as diodes, and the load diode
iref_in supply in {current}
xm1 in in 0 0 m1
iref_kbias kbias 0 {kcurrent}
xmb kbias kbias supply supply mb
iref_load load 0 {current}
xload load load supply supply load

* M3 with its source on the input's voltage and its drain on vout. The current pushed
* into reg is drawn back out as the drain current, so reg settles where M3 carries it.
bsource_m3 source_m3 0 v = v(in)
vdrain_m3 drain_m3 0 {vout}
iset_m3 0 reg {current}
fpull_m3 reg 0 vdrain_m3 -1
xm3 drain_m3 reg source_m3 0 m3

* M2 at the input's voltage, drain stepped
bdrain_m2 held_m2 0 v = v(in) + v(step)
vsense_m2 held_m2 drain_m2 0
xm2 drain_m2 in 0 0 m2

* MA with its drain on kbias, and on the input's voltage
bdrain_ma held_ma 0 v = v(kbias)
vsense_ma held_ma drain_ma 0
xma drain_ma in 0 0 ma
bdrain_ma0 held_ma0 0 v = v(in)
vsense_ma0 held_ma0 drain_ma0 0
xma0 drain_ma0 in 0 0 ma

* MK on the input's gate voltage with its drain on reg, gate and drain stepped, and with
* its drain on the input's voltage
bgate_mk gate_mk 0 v = v(in) + v(step)
bdrain_mk held_mk 0 v = v(reg)
vsense_mk held_mk drain_mk 0
xmk drain_mk gate_mk 0 0 mk
bdrain_mk_out held_mk_out 0 v = v(reg) + v(step)
vsense_mk_out held_mk_out drain_mk_out 0
xmk_out drain_mk_out in 0 0 mk
bdrain_mk0 held_mk0 0 v = v(in)
vsense_mk0 held_mk0 drain_mk0 0
xmk0 drain_mk0 in 0 0 mk

* MC on kbias with its drain on reg, gate and drain stepped
bgate_mc gate_mc 0 v = v(kbias) + v(step)
bdrain_mc held_mc 0 v = v(reg)
vsense_mc drain_mc held_mc 0
xmc drain_mc gate_mc supply supply mc
bdrain_mc_out held_mc_out 0 v = v(reg) + v(step)
vsense_mc_out drain_mc_out held_mc_out 0
xmc_out drain_mc_out kbias supply supply mc

* M3 stepped at its gate, drain and body
bgate_m3g gate_m3g 0 v = v(reg) + v(step)
vdrain_m3g held_m3g 0 {vout}
vsense_m3g held_m3g drain_m3g 0
xm3g drain_m3g gate_m3g source_m3 0 m3
bdrain_m3d held_m3d 0 v = {vout} + v(step)
vsense_m3d held_m3d drain_m3d 0
xm3d drain_m3d reg source_m3 0 m3
vdrain_m3b held_m3b 0 {vout}
vsense_m3b held_m3b drain_m3b 0
xm3b drain_m3b reg source_m3 step m3

* MC and MK with their drains swept together, for the highest reg the loop reaches
bdrain_mc_swing held_mc_swing 0 v = v(swing)
vsense_mc_swing drain_mc_swing held_mc_swing 0
xmc_swing drain_mc_swing kbias supply supply mc
bdrain_mk_swing held_mk_swing 0 v = v(swing)
vsense_mk_swing held_mk_swing drain_mk_swing 0
xmk_swing drain_mk_swing in 0 0 mk

.control
set num_threads=1

* every conductance from the currents 1 mV either side
dc vstep -1m 1m 1m
let step_low = v(step)[0]
let step_high = v(step)[2]
print step_low step_high
let in_v = v(in)[1]
let kbias_v = v(kbias)[1]
let load_v = v(load)[1]
let reg_v = v(reg)[1]
print in_v kbias_v load_v reg_v
foreach slot m2 ma ma0 mk mk_out mk0 mc mc_out m3g m3d m3b
  let current_low_$slot = i(vsense_$slot)[0]
  let current_$slot = i(vsense_$slot)[1]
  let current_high_$slot = i(vsense_$slot)[2]
  print current_low_$slot current_$slot current_high_$slot
end

* reg from the rail to the supply
let top = v(supply)[1]
dc vswing 0 $&top 1m
wrdata swing.txt i(vsense_mc_swing) i(vsense_mk_swing)
.endc

.end
