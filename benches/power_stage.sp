power_stage: the stage alone, driven by bench phases, at steady state
* The stage (power_stage; signoff supplies the extracted netlist, or the schematic with
* --schematic) with its input held at {vdd} through 100 Ohm, the converter's load on VOUT (1 uA
* sink and 400 pF of MIM), and its three phases from bench pulses through 1 kOhm and a pair of
* kit inverters on VMAX (5 ns source edges, 20 ns dead time at the sources between PH_P and each
* series phase, the same on both sides).
*
* VMAX is a stiff 1.6 V: in the converter it is the selector's output, ~VOUT (1.51 V at tt,
* 0.40 V in, 1 uA; README), and the stage's only tie to it is XMS1's deep n-well. 1.6 V sits just
* above the VOUT this bench reaches, so the phases swing 0..VMAX as clock_gen's do after the
* handover, PH_SB at VMAX holds the TOP3-VOUT PMOS off in the parallel phase, and no deep n-well
* junction is forward-biased; held stiff, the stage is judged apart from the selector and the
* drivers' supply droop.
*
* Start (near steady state): VOUT at 3.8 {vdd} (the architecture's 4 VIN less the losses at 1 uA),
* tops at {vdd}, bottoms at 0. R_o C_L ~ 44 kOhm x 0.4 nF ~ 18 us: 100 us simulated (25 periods),
* figures over the last 10 periods (60-100 us):
*   vout        mean VOUT (V)
*   vin         mean VIN at the pin (V)
*   iin_ua      mean input current (uA)
*   ripple_mv   VOUT peak to peak (mV)

.include photodiode.inc

* Conditions (signoff sets vdd, iload, fclk at each run; these are defaults).
.param vdd=0.40 iload=1u fclk=250k vmax=1.6
.param tper={1/fclk} tdead=20n tedge=5n

* Input through 100 Ohm and a 0 V sense source.
VSRC NS 0 {vdd}
RSRC NS NP 100
VPIN NP VIN 0

* VMAX, stiff.
VVMAX VMAX 0 {vmax}

* Phases. Parallel: PH_P high in the first half period; series: PH_S high, PH_SB low in the second.
VP PS 0 pulse(0 {vmax} {tdead} {tedge} {tedge} {0.5*tper-2*tdead-tedge} {tper})
VS SS 0 pulse(0 {vmax} {0.5*tper+tdead} {tedge} {tedge} {0.5*tper-2*tdead-tedge} {tper})
VSB SBS 0 pulse({vmax} 0 {0.5*tper+tdead} {tedge} {tedge} {0.5*tper-2*tdead-tedge} {tper})
RP PS P0 1k
RS SS S0 1k
RSB SBS SB0 1k
XP1 P0 0 0 VMAX VMAX P1 sky130_fd_sc_hd__inv_1
XP2 P1 0 0 VMAX VMAX PH_P sky130_fd_sc_hd__inv_4
XS1 S0 0 0 VMAX VMAX S1 sky130_fd_sc_hd__inv_1
XS2 S1 0 0 VMAX VMAX PH_S sky130_fd_sc_hd__inv_4
XB1 SB0 0 0 VMAX VMAX B1 sky130_fd_sc_hd__inv_1
XB2 B1 0 0 VMAX VMAX PH_SB sky130_fd_sc_hd__inv_4

XDUT VIN VOUT VMAX 0 PH_P PH_S PH_SB power_stage

* Load: the retention domain's sink and 400 pF of MIM decoupling, as in the converter's benches.
XLD VOUT 0 wc_load iload={iload}
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06

.ic v(VOUT)={3.8*vdd} v(VIN)={vdd} v(NP)={vdd}
+ v(xdut.top1)={vdd} v(xdut.top2)={vdd} v(xdut.top3)={vdd}
+ v(xdut.bot1)=0 v(xdut.bot2)=0 v(xdut.bot3)=0

.control
set num_threads=1
save v(VOUT) v(VIN) i(VPIN)
tran 5n 100u uic
* Measure names differ from node names: a measure named vout would shadow v(VOUT).
meas tran m_vout avg v(VOUT) from=60u to=100u
meas tran m_vin avg v(VIN) from=60u to=100u
meas tran m_iin avg i(VPIN) from=60u to=100u
meas tran m_vmax max v(VOUT) from=60u to=100u
meas tran m_vmin min v(VOUT) from=60u to=100u
let m_iin_ua = m_iin*1e6
let m_ripple_mv = (m_vmax - m_vmin)*1e3
echo "vout = $&m_vout"
echo "vin = $&m_vin"
echo "iin_ua = $&m_iin_ua"
echo "ripple_mv = $&m_ripple_mv"
.endc
.end
