* lone sg13g2 nmos output characteristic at a mirror's gate voltage
iref 0 gate {iin}
xdiode gate gate 0 0 sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}

vgs bias 0 0
vds drain 0 0
xdut drain bias 0 0 sg13_lv_nmos w={w_out} l={l_out} ng={ng_out}

.control
set num_threads=1

* gate voltage of the diode at the input current
op
let vgs = v(gate)
print vgs

* output sweep of the lone device
alter vgs dc = $&vgs
dc vds 0 1.2 0.01
let id = -i(vds)
wrdata lambda_sweep.txt id
.endc

.end
