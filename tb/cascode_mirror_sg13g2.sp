* cascode mirror ratio error, output resistance, input voltage and compliance on SG13G2
vdd vdd 0 {vdd}
vss vss 0 0

* output held at the input's voltage (hold = 1) or at vout from the rail (hold = 0)
vhold hold 0 1
vout vout 0 0.9

* nmos, 20 uA in
iref_n1x1 vdd n1x1_in 20u
xn1x1 n1x1_in n1x1_out vss cascode_mirror_n1x1
bforce_n1x1 n1x1_force 0 v = v(hold) * v(n1x1_in) + (1 - v(hold)) * v(vout)
vprobe_n1x1 n1x1_force n1x1_out 0

* nmos, 30 uA in, for the track-and-hold's compliance margin
iref_n1x1_30 vdd n1x1_30_in 30u
xn1x1_30 n1x1_30_in n1x1_30_out vss cascode_mirror_n1x1
bforce_n1x1_30 n1x1_30_force 0 v = v(hold) * v(n1x1_30_in) + (1 - v(hold)) * v(vout)
vprobe_n1x1_30 n1x1_30_force n1x1_30_out 0

* pmos, 20 uA out of the input
iref_p1x1 p1x1_in vss 20u
xp1x1 p1x1_in p1x1_out vdd cascode_mirror_p1x1
bforce_p1x1 p1x1_force 0 v = v(hold) * v(p1x1_in) + (1 - v(hold)) * (v(vdd) - v(vout))
vprobe_p1x1 p1x1_out p1x1_force 0

* each output again into a diode-connected load of the other polarity: the nmos cell into
* a pmos sized as the track-and-hold's memory device Mm, the pmos cell into an nmos sized
* as the nmos cell's lower device
* Mm's size (mm_w, mm_l, mm_fingers) comes from the sizing module through the configuration's
* include of build/KIT/bench/mm_load.spice, which the crate writes.
xn1x1_diode n1x1_in_diode n1x1_out_diode vss cascode_mirror_n1x1
iref_n1x1_diode vdd n1x1_in_diode 20u
vload_n1x1 n1x1_load n1x1_out_diode 0
xload_n1x1 n1x1_load n1x1_load vdd vdd sg13_lv_pmos w={mm_w} l={mm_l} ng={mm_fingers}

xp1x1_diode p1x1_in_diode p1x1_out_diode vdd cascode_mirror_p1x1
iref_p1x1_diode p1x1_in_diode vss 20u
vload_p1x1 p1x1_out_diode p1x1_load 0
xload_p1x1 p1x1_load p1x1_load vss vss sg13_lv_nmos w=4u l=1u ng=4

* the Mm-sized diode alone at 30 uA
iload_30 load_30 vss 30u
xload_30 load_30 load_30 vdd vdd sg13_lv_pmos w={mm_w} l={mm_l} ng={mm_fingers}

* The extracted cells hold hundreds of resistors, solved with KLU as in the SKY130 bench.
* The rows resolve 0.1 % of the output current, so each point converges to a relative 1e-6, not the default 1e-3.
.options klu reltol=1e-6

.control
set num_threads=1

* output-resistance windows at 20 uA: nmos output 0.7 to 0.8 V above vss, pmos output 0.6 to 0.7 V below vdd
let n1x1_rout_low = 0.7
let n1x1_rout_high = 0.8
let p1x1_rout_low = 0.6
let p1x1_rout_high = 0.7

* ratio at matched vds
op
let n1x1_ratio_err_pct = 100 * abs(i(vprobe_n1x1) / 20e-6 - 1)
let p1x1_ratio_err_pct = 100 * abs(i(vprobe_p1x1) / 20e-6 - 1)
print n1x1_ratio_err_pct p1x1_ratio_err_pct

* signed ratio error, for the mismatch rows
let n1x1_ratio_pct = 100 * (i(vprobe_n1x1) / 20e-6 - 1)
let p1x1_ratio_pct = 100 * (i(vprobe_p1x1) / 20e-6 - 1)
print n1x1_ratio_pct p1x1_ratio_pct

* input voltages, from the rail
let n1x1_in_v = v(n1x1_in)
let p1x1_in_v = v(vdd) - v(p1x1_in)
print n1x1_in_v p1x1_in_v

* ratio into the diode loads, and the loads' voltages from the mirror's rail
let n1x1_diode_err_pct = 100 * abs(i(vload_n1x1) / 20e-6 - 1)
let p1x1_diode_err_pct = 100 * abs(i(vload_p1x1) / 20e-6 - 1)
print n1x1_diode_err_pct p1x1_diode_err_pct
let n1x1_load_v = v(n1x1_load)
let p1x1_load_v = v(vdd) - v(p1x1_load)
let n1x1_30_load_v = v(load_30)
print n1x1_load_v p1x1_load_v n1x1_30_load_v

* Values that later analyses need are kept in the const plot, which every plot can read.
set work = $curplot
setplot const
let reference_n1x1 = {$work}.n1x1_load_v
let reference_p1x1 = {$work}.p1x1_load_v
let reference_n1x1_30 = {$work}.n1x1_30_load_v
setplot $work

* output resistance across each window, with the output held from the rail
alter vhold dc = 0
let step = n1x1_rout_high - n1x1_rout_low
dc vout $&n1x1_rout_low $&n1x1_rout_high $&step
let current = abs(i(vprobe_n1x1))
let last = length(current) - 1
let n1x1_rout_mohm = (v(vout)[last] - v(vout)[0]) / (current[last] - current[0]) / 1e6
print n1x1_rout_mohm

let step = p1x1_rout_high - p1x1_rout_low
dc vout $&p1x1_rout_low $&p1x1_rout_high $&step
let current = abs(i(vprobe_p1x1))
let last = length(current) - 1
let p1x1_rout_mohm = (v(vout)[last] - v(vout)[0]) / (current[last] - current[0]) / 1e6
print p1x1_rout_mohm

* compliance: from the load's voltage down, the lowest output voltage above which the output
* current stays within 0.1 % of its value at the load's voltage. A 20 mV sweep finds the first
* step that leaves the band and a 2 mV sweep of that step the point. The diode copies and the
* lone load do not see vout, so their voltages hold throughout. No figure is printed when the
* band is never left.
foreach cell n1x1 n1x1_30 p1x1
  let low = reference_$cell - 0.5
  if low < 0
    let low = 0
  end
  let high = reference_$cell + 0.05
  dc vout $&low $&high 20m
  let sweep = v(vout)
  let current = abs(i(vprobe_$cell))
  let index = length(sweep) - 1
  while sweep[index] > reference_$cell
    let index = index - 1
  end
  let fraction = (reference_$cell - sweep[index]) / (sweep[index + 1] - sweep[index])
  let held = current[index] + fraction * (current[index + 1] - current[index])
  let found = 0
  while index > 0 and found = 0
    if abs(current[index - 1] / held - 1) > 1e-3
      let found = 1
    else
      let index = index - 1
    end
  end
  if found = 1
    let fine_low = sweep[index - 1]
    let fine_high = sweep[index]
    set work = $curplot
    setplot const
    let held_$cell = {$work}.held
    setplot $work
    dc vout $&fine_low $&fine_high 2m
    let sweep = v(vout)
    let current = abs(i(vprobe_$cell))
    let index = length(sweep) - 1
    let found = 0
    while index > 0 and found = 0
      if abs(current[index - 1] / held_$cell - 1) > 1e-3
        let found = 1
      else
        let index = index - 1
      end
    end
  end
  if found = 1
    let compliance = sweep[index]
    set work = $curplot
    setplot const
    let {$cell}_compliance_v = {$work}.compliance
    setplot $work
    print {$cell}_compliance_v
  else
    echo no compliance for $cell within the sweep
  end
end

* the track-and-hold's compliance margin: the Mm diode at 30 uA over what the mirror needs
let n1x1_margin_mv = 1e3 * (reference_n1x1_30 - n1x1_30_compliance_v)
print n1x1_margin_mv
.endc

.end
