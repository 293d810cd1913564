selector: VMAX against max(VIN, VOUT) as VOUT ramps through VIN under ring-rate switching (R8)
* clock_gen with its real loads (power_stage on the phase lines, the ring on RING), VIN = {vdd}
* held through 100 Ohm, VOUT ramped 0 -> 1.5 V in 1 ms through 1 kOhm by a bench source, with the
* load's 400 pF of MIM decoupling on VOUT (with 20 pF the stage's series-phase charge lifted VOUT by
* ~60 mV in 40 ns and VMAX, a few tens of ns behind, read as a 35 mV drop: docs/design-notes.md,
* note 13). SEL and
* POR_OK low (a kit tie cell on VOUT), so the ring clocks the stage and the drivers kick, as at
* start-up. Prints:
*   vmax_drop_mv  largest max(VIN, VOUT) - VMAX while VOUT is above 1.0 V (the selector's drop)
*   fwd_bias_mv   largest forward bias of a selector PMOS's source junction, max(VIN, VOUT) - VMAX,
*                 over the whole ramp (wells sit on VMAX)

.param vdd=0.35 tramp=1m

VHOLD NH 0 {vdd}
RHOLD NH VIN 100
VRAMP NR 0 pwl(0 0 {tramp} 1.5)
RRAMP NR VOUT 1k
XCL VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06

XPS VIN VOUT VMAX 0 PH_P PH_S PH_SB power_stage
XCG VIN VOUT VMAX 0 RING LO LO LO PH_P PH_S PH_SB CLK_ST RING_LS clock_gen
XRO VIN 0 LO LO RING ring_osc
XTIE 0 0 VOUT VOUT HI LO sky130_fd_sc_hd__conb_1

.save v(VIN) v(VOUT) v(VMAX)
.tran 20n {tramp} uic
.meas tran vmax_drop max par('max(v(VIN), v(VOUT)) - v(VMAX)') from={0.667*tramp} to={tramp}
.meas tran fwd_bias max par('max(v(VIN), v(VOUT)) - v(VMAX)') from=1u to={tramp}
.meas tran vmax_drop_mv param='vmax_drop*1000'
.meas tran fwd_bias_mv param='fwd_bias*1000'
.end
