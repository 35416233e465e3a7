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

* The clock starts in track, where the operating point is defined, and two plain periods bring
* up the bootstrap before the first reading. Each reading is taken at the end of a 20 ns hold.
* Every test track has its own 200 ns reference track at the same input, and one plain period
* keeps the input step out of that reference's hold. The 20 ns tracks are read at 380 and 680 ns
* against 600 and 300 ns, the 10 ns tracks at 970 and 1260 ns against 1190 and 900 ns.
vtrk trk 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 280n {vdd} 280.1n 0
+ 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0
+ 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0
+ 380n 0 380.1n {vdd} 580n {vdd} 580.1n 0
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0
+ 640n 0 640.1n {vdd} 660n {vdd} 660.1n 0
+ 680n 0 680.1n {vdd} 880n {vdd} 880.1n 0
+ 900n 0 900.1n {vdd} 920n {vdd} 920.1n 0
+ 940n 0 940.1n {vdd} 950n {vdd} 950.1n 0
+ 970n 0 970.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1190n 0 1190.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1230n 0 1230.1n {vdd} 1240n {vdd} 1240.1n 0)
iin iin 0 pwl(0 10u 339n 10u 339.1n 30u 639n 30u 639.1n 10u
+ 939n 10u 939.1n 30u 1229n 30u 1229.1n 10u)

* The readings resolve a few nA of a 30 uA output, so each point converges to a relative 1e-4,
* not the default 1e-3.
.options reltol=1e-4

.control
set num_threads=1

* Step-halving at typical, 10 ps against 5 ps: error_pct 5.7997 and 5.8032, error_10ns_pct 16.8706
* and 16.8879 on SG13G2, error_pct 9.0126 and 9.0052, error_10ns_pct 54.1758 and 53.8641 on SKY130,
* equal to seven digits on the stand-in.
tran 10p 1261n 0 10p

meas tran reference_low_20 find i(vout) at=300n
meas tran rise_20 find i(vout) at=380n
meas tran reference_high_20 find i(vout) at=600n
meas tran fall_20 find i(vout) at=680n
meas tran reference_low_10 find i(vout) at=900n
meas tran rise_10 find i(vout) at=970n
meas tran reference_high_10 find i(vout) at=1190n
meas tran fall_10 find i(vout) at=1260n

* worst direction in % of the 10 uA full scale
let rise = abs(rise_20 - reference_high_20)
let fall = abs(fall_20 - reference_low_20)
let error_pct = 1e7 * (rise + fall + abs(rise - fall)) / 2
let rise = abs(rise_10 - reference_high_10)
let fall = abs(fall_10 - reference_low_10)
let error_10ns_pct = 1e7 * (rise + fall + abs(rise - fall)) / 2
print error_pct error_10ns_pct

* the waveforms of the run, for the design note's plots
set wr_singlescale
set wr_vecnames
wrdata trackhold_wave.txt v(trk) i(vout) v(xdut.hn) v(xdut.cn) v(xdut.kd) v(xdut.vrep)
.endc

.end
