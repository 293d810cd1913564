* Case for tests/test_stress.py: a deck as signoff writes run.sp, two subcircuit levels.
* Answer: device xdut.xin.xma, gate (vdd, 1.8 V) to source (xdut.xin.n1, down to -0.4 V at
* t = 0.7 s): 2.2 V. The 5 V device (xdut.xhv, 4.8 V across) is not a 1.8 V device.
.param mc_mm_switch=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=0.45
.include stress_cells.spice
Vdd vdd 0 1.8
Vin in 0 PWL(0 0 1 1.2)
Xdut in vdd gnd outer
.control
tran 10m 1
write stress.raw
.endc
.end
