* Stand-in track-and-hold whose readings are known in closed form, with every parameter set by the test

.subckt trackhold iin iout ibias trk vdd vddck vss
vsense vdd iin 0
rbias ibias vdd 100k
rclock vddck vss 1meg

* 1 in track, 0 in hold, linear over the clock edge
bphase phase vss v = min(max(v(trk, vss) / v(vddck, vss), 0), 1)

* Held current as 1 V per 10 uA on hn, first order towards the input in track. A leak of
* 1e-18 S defines the operating point in hold and is far too small to move a reading.
chn hn vss 1p
bhn vss hn i = (1p * v(phase) / (1e5 * i(vsense) > v(hn) ? tau_rise : tau_fall) + 1e-18)
+ * (1e5 * i(vsense) - v(hn))

* time since the start of hold, 1 V per ns, from a copy of the time held at that start
cstart start vss 1p
bstart vss start i = (1p * v(phase) / 20p + 1e-18) * (time - v(start))
bramp ramp vss v = 1e9 * (time - v(start))

* output: held current, pedestal, gain error and a tail that grows through the hold
biout iout vss i = 1e-5 * v(hn) + pedestal + gain * (1e-5 * v(hn) - 20u)
+ + (slope + slope_fs * (1e-5 * v(hn) - 20u) / 10u) * v(ramp)

* cell node and Mk's drain, each higher in track by a step that depends on the input
bcn cn vss v = 0.6 + v(phase) * (cn_step + cn_step_fs * (i(vsense) - 20u) / 10u)
bmkd mkd vss v = 0.5 + v(phase) * (mkd_step + mkd_step_fs * (i(vsense) - 20u) / 10u)

* bootstrap capacitors, with their plates tied off for the operating point
cboot bt bb 1p
rbt bt vdd 1meg
rbb bb vss 1meg
cdummy dt db 1p
rdt dt vdd 1meg
rdb db vss 1meg

* two-pole loop: the lower devices on g feed the sensed node, the amplifier drives g
xmi sense g vss vss KIT_NMOS
xmo y g vss vss KIT_NMOS
xmo2 y2 g vss vss KIT_NMOS
xmd yd g vss vss KIT_NMOS
xsink g sink_gate vss vss KIT_NMOS
rsink sink_gate vss 1k
ry y vss 1k
ry2 y2 vss 1k
ryd yd vss 1k
rsense sense vss {r_sense}
csense sense vss {c_sense}
bamp vss g i = v(sense) * (v(trk, vss) > v(vddck, vss) / 2
+ ? (i(vsense) > 20u ? gm_track_plus : gm_track_minus)
+ : (i(vsense) > 20u ? gm_hold_plus : gm_hold_minus))
rg g vss {r_g}
cg g vss {c_g}
.ends trackhold

* lower device: a transconductance and a gate capacitance
.subckt KIT_NMOS d g s b w=1 l=1 nf=1 ng=1
gchannel d s g s {gm_lower}
cgate g s {c_gate}
.ends KIT_NMOS

* Mm-sized load: a fixed drop from its supply
.subckt mm_load d s
vdiode s d 0.5
.ends mm_load
