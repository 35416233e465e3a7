* track-and-hold sampled error, pedestal and output tail at 25 MS/s with DC inputs from -FS to +FS
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
vss vss 0 0
vsupply supply 0 {vdd}

* 25 MHz, starting with a 20 ns track, where the operating point is defined
vtrk trk 0 pulse({vdd} 0 20n 0.1n 0.1n 19.9n 40n)

* one cell for each input: 20 uA plus -FS, -FS/2, 0, +FS/2 and +FS
xdut1 iin1 iout1 ibias1 trk vdd vddck vss trackhold
xdut2 iin2 iout2 ibias2 trk vdd vddck vss trackhold
xdut3 iin3 iout3 ibias3 trk vdd vddck vss trackhold
xdut4 iin4 iout4 ibias4 trk vdd vddck vss trackhold
xdut5 iin5 iout5 ibias5 trk vdd vddck vss trackhold
iin1 iin1 0 10u
iin2 iin2 0 15u
iin3 iin3 0 20u
iin4 iin4 0 25u
iin5 iin5 0 30u
ibias1 ibias1 0 5u
ibias2 ibias2 0 5u
ibias3 ibias3 0 5u
ibias4 ibias4 0 5u
ibias5 ibias5 0 5u

* outputs into Mm-sized loads
vout1 load1 iout1 0
vout2 load2 iout2 0
vout3 load3 iout3 0
vout4 load4 iout4 0
vout5 load5 iout5 0
xload1 load1 supply mm_load
xload2 load2 supply mm_load
xload3 load3 supply mm_load
xload4 load4 supply mm_load
xload5 load5 supply mm_load

.control
set num_threads=1

* Readings are taken in the fifth period, whose hold runs from 180 to 200 ns.
tran 10p 201n 0 20p

let input = vector(5)
let input[0] = 10u
let input[1] = 15u
let input[2] = 20u
let input[3] = 25u
let input[4] = 30u
let total_pct = 0
let tail_pct = 0
foreach cell 1 2 3 4 5
  meas tran held_$cell find i(vout$cell) at=200n
  meas tran early_$cell find i(vout$cell) at=198n
  let error_pct_$cell = 1e7 * (held_$cell - input[$cell - 1])
  let tail = 1e7 * abs(held_$cell - early_$cell)
  print error_pct_$cell
  if abs(error_pct_$cell) > total_pct
    let total_pct = abs(error_pct_$cell)
  end
  if tail > tail_pct
    let tail_pct = tail
  end
end
let pedestal_pct = abs(error_pct_3)
print total_pct pedestal_pct tail_pct
.endc

.end
