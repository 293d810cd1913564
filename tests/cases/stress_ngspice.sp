* Case for tests/test_stress.py: kit inverters in two subcircuit levels, run by ngspice.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt stage a y vdd vss
X1 a vss vss vdd vdd m sky130_fd_sc_hd__inv_1
X2 m vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends stage
.subckt pair a y vdd vss
Xs1 a b vdd vss stage
Xs2 b y vdd vss stage
.ends pair
Vdd vdd 0 1.8
Vin in 0 PWL(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)
Xdut in out vdd 0 pair
Cl out 0 5f
.control
set num_threads=1
tran 5p 5n
write stress.raw
set filetype=ascii
write stress_ascii.raw
wrdata nodes.txt v(in) v(out) v(vdd) v(xdut.b) v(xdut.xs1.m) v(xdut.xs2.m)
.endc
.end
