* differential pair input offset and transconductance at a 20 uA tail
vdd vdd 0 {vdd}
vss vss 0 0

* differential input v(g1) - v(g2), split evenly about each pair's common mode
vid id 0 0

* nmos pair: inputs and both drains at 1.0 V, an ideal 20 uA tail
vcm_n cm_n 0 1.0
ein1_n g1_n cm_n id 0 0.5
ein2_n g2_n cm_n id 0 -0.5
vhold_n hold_n 0 1.0
vprobe1_n hold_n d1_n 0
vprobe2_n hold_n d2_n 0
xn g1_n g2_n d1_n d2_n s_n vss diff_pair_n
itail_n s_n vss 20u

* pmos pair: inputs and both drains 1.45 V below vdd, an ideal 20 uA tail
vcm_p cm_p vdd -1.45
ein1_p g1_p cm_p id 0 0.5
ein2_p g2_p cm_p id 0 -0.5
vhold_p hold_p vdd -1.45
vprobe1_p d1_p hold_p 0
vprobe2_p d2_p hold_p 0
xp g1_p g2_p d1_p d2_p s_p vdd diff_pair_p
itail_p vdd s_p 20u

* A 1 mV offset moves 0.2 uA of the 10 uA in each drain, so each point converges to a
* relative 1e-6 rather than the default 1e-3.
.options reltol=1e-6

.control
set num_threads=1

* differential input 1 mV below, at and above zero
dc vid -1m 1m 1m

* The offset is the input that balances the drain currents, the current split at zero input
* over its slope. Both pmos figures take the sign of a rise in g1 cutting the current of M1.
let n_split = i(vprobe1_n) - i(vprobe2_n)
let n_gm = (n_split[2] - n_split[0]) / 2e-3
let n_offset_mv = -1e3 * n_split[1] / n_gm
let n_gm_us = 1e6 * n_gm
let p_split = i(vprobe1_p) - i(vprobe2_p)
let p_gm = (p_split[0] - p_split[2]) / 2e-3
let p_offset_mv = 1e3 * p_split[1] / p_gm
let p_gm_us = 1e6 * p_gm
print n_offset_mv n_gm_us p_offset_mv p_gm_us

* the common source from its rail, and the tail current that reaches the drains
let n_tail_v = v(s_n)[1]
let p_tail_v = v(vdd)[1] - v(s_p)[1]
let n_drain_ua = 1e6 * (i(vprobe1_n)[1] + i(vprobe2_n)[1])
let p_drain_ua = 1e6 * (i(vprobe1_p)[1] + i(vprobe2_p)[1])
print n_tail_v p_tail_v n_drain_ua p_drain_ua
.endc

.end
