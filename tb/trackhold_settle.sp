* track-and-hold settling: held output after a full-scale step and a 20 ns or 10 ns track, against a 200 ns track
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
vss vss 0 0
vsupply supply 0 {vdd}

xdut iin iout ibias trk vdd vddck vss trackhold
ibias ibias 0 5u

* output into the Mm-sized load
vout load iout 0
xload load supply mm_load

* Each reading is taken at the end of a 20 ns hold. Every test track has its own 200 ns reference
* track at the same input, and one plain period keeps the input step out of that reference's hold.
* The 20 ns tracks are read at 300 and 600 ns against 520 and 220 ns, the 10 ns tracks at 890 and
* 1180 ns against 1110 and 820 ns.
vtrk trk 0 pwl(0 0 0.1n {vdd} 200n {vdd} 200.1n 0
+ 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0
+ 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0
+ 300n 0 300.1n {vdd} 500n {vdd} 500.1n 0
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0
+ 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0
+ 820n 0 820.1n {vdd} 840n {vdd} 840.1n 0
+ 860n 0 860.1n {vdd} 870n {vdd} 870.1n 0
+ 890n 0 890.1n {vdd} 1090n {vdd} 1090.1n 0
+ 1110n 0 1110.1n {vdd} 1130n {vdd} 1130.1n 0
+ 1150n 0 1150.1n {vdd} 1160n {vdd} 1160.1n 0)
iin iin 0 pwl(0 10u 259n 10u 259.1n 30u 559n 30u 559.1n 10u
+ 859n 10u 859.1n 30u 1149n 30u 1149.1n 10u)

.control
set num_threads=1

tran 10p 1181n 0 20p

meas tran reference_low_20 find i(vout) at=220n
meas tran rise_20 find i(vout) at=300n
meas tran reference_high_20 find i(vout) at=520n
meas tran fall_20 find i(vout) at=600n
meas tran reference_low_10 find i(vout) at=820n
meas tran rise_10 find i(vout) at=890n
meas tran reference_high_10 find i(vout) at=1110n
meas tran fall_10 find i(vout) at=1180n

* worst direction in % of the 10 uA full scale
let rise = abs(rise_20 - reference_high_20)
let fall = abs(fall_20 - reference_low_20)
let error_pct = 1e7 * (rise + fall + abs(rise - fall)) / 2
let rise = abs(rise_10 - reference_high_10)
let fall = abs(fall_10 - reference_low_10)
let error_10ns_pct = 1e7 * (rise + fall + abs(rise - fall)) / 2
print error_pct error_10ns_pct
.endc

.end
