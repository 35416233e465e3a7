* Stand-ins for the cascode bench: each cell's input is a fixed voltage, and its output
* carries the input current plus (output - input voltage) / rout, less an optional notch.
* The loads are fixed voltages from their rail. The test sets every parameter below.

.subckt cascode_mirror_n1x1 iin iout vss
vinput iin vss {input_n}
bout iout vss i = i(vinput) + (v(iout, vss) - v(iin, vss)) / rout_n
+ - i(vinput) * notch_depth * exp(-((v(iout, vss) - notch_at) / notch_width) ^ 2)
.ends cascode_mirror_n1x1

.subckt cascode_mirror_p1x1 iin iout vdd
vinput vdd iin {input_p}
bout vdd iout i = i(vinput) + (v(vdd, iout) - v(vdd, iin)) / rout_p
.ends cascode_mirror_p1x1

.subckt KIT_PMOS d g s b w=1 l=1 nf=1 ng=1
vdiode s d {load_sg}
.ends KIT_PMOS

.subckt KIT_NMOS d g s b w=1 l=1 nf=1 ng=1
vdiode d s {load_gs}
.ends KIT_NMOS
