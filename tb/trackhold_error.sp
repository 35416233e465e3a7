* track-and-hold sampled error, pedestal and output tail at 25 MS/s with DC inputs from -FS to +FS
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
vss vss 0 0
vsupply supply 0 {vdd}

xdut iin iout ibias trk vdd vddck vss trackhold
iin iin 0 20u
ibias ibias 0 5u

* output into the Mm-sized load
vout load iout 0
xload load supply mm_load

* 25 MHz, starting with a 20 ns track, where the operating point is defined
vtrk trk 0 pulse({vdd} 0 20n 0.1n 0.1n 19.9n 40n)

* The readings resolve a few nA of a 30 uA output, so each point converges to a relative 1e-4,
* not the default 1e-3.
.options reltol=1e-4

.control
set num_threads=1

* One run for each input, 20 uA plus -FS, -FS/2, 0, +FS/2 and +FS. Each is read in its fifth
* period, whose hold runs from 180 to 200 ns. The figures are kept in the const plot, which
* every run can read.
let total_pct = 0
let tail_pct = 0
let amps = vector(5)
let amps[0] = 10u
let amps[1] = 15u
let amps[2] = 20u
let amps[3] = 25u
let amps[4] = 30u
* Step-halving at typical, 10 ps against 5 ps: total_pct 1.2315 and 1.2226, pedestal_pct 0.2136 and
* 0.2166, tail_pct 0.1548 and 0.1569 on SG13G2, total_pct 2.0849 and 1.4569, pedestal_pct 0.9636 and
* 0.5256, tail_pct 0.1619 and 0.1643 on SKY130, equal to seven digits on the stand-in.
foreach index 1 2 3 4 5
  setplot const
  let now = amps[$index - 1]
  alter iin dc = $&now
  tran 10p 201n 0 10p
  meas tran held find i(vout) at=200n
  meas tran early find i(vout) at=198n
  let error = 1e7 * (held - const.now)
  let tail = 1e7 * abs(held - early)
  set work = $curplot
  setplot const
  let error_pct_$index = {$work}.error
  let tail_pct_$index = {$work}.tail
  print error_pct_$index
  if abs(error_pct_$index) > total_pct
    let total_pct = abs(error_pct_$index)
  end
  if tail_pct_$index > tail_pct
    let tail_pct = tail_pct_$index
  end
end
let pedestal_pct = abs(error_pct_3)
print total_pct pedestal_pct tail_pct
.endc

.end
