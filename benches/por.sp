* por bench: pgood's power-on reset on a slow VOUT ramp from 0 V, and the block's idle current
*
* VOUT comes from a ramp source through 1 kOhm (res_high_po) into 400 pF of cap_mim_m3_1:
* 0 -> 1.2 V in 1 ms, then 1.2 -> 1.5 V in 0.1 ms, held at 1.5 V. Every node starts at 0 V.
* The bench clock (250 kHz pulse through sky130_fd_sc_hd__inv_1 -> inv_4 on VOUT) runs from t = 0,
* as the start-up ring's clock does, so the comparator decides all through the ramp. VREF is a
* 0.90 V source behind 10 kOhm. PG and POR_OK each drive one sky130_fd_sc_hd__inv_1 on VOUT.
* SEL follows PG through a second sky130_fd_sc_hd__inv_1 after PG's load, as the sequencer's SEL
* does after the handover (there, some bench periods later), so that the idle current below is
* the block's after the handover, with its missing-clock detector timing the 250 kHz clock. The
* ramp lets that happen: VOUT passes the 1.10 V threshold at ~0.92 ms, PG rises on the next
* decision, and SEL is high for ~0.2 ms before the window. While PG is low, SEL is low, as from
* the sequencer in reset.
* Prints
*   por_on_v   (V)  VOUT where POR_OK rises through VOUT/2 (searched from VOUT = 0.4 V on)
*   por_lo_mv  (mV) the highest POR_OK while VOUT goes from 0.4 to 0.8 V (POR_OK held low)
*   pg_pre_mv  (mV) the highest PG from VOUT = 0.4 V (logic starts to work) until POR_OK rises
*                   (below ~0.4 V no transistor here is strong enough to define a level)
*   pg_idle_na (nA) mean current into pgood's VOUT pin at 1.5 V, clocked, over 20 periods
*                   (1.12 to 1.2 ms; the clock buffer's own supply current is not included);
*                   no value unless PG (and so SEL) stays high all through that window

.param fclk = 250e3
.param tck = {1/fclk}

* ---- VOUT: ramp source, 1 kOhm, 400 pF ----
vramp vs 0 pwl(0 0 1m 1.2 1.1m 1.5 1.2m 1.5)
xrs vs vout 0 sky130_fd_pr__res_high_po w=5.73 l=16.5
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 m=10

* ---- 0.90 V reference behind 10 kOhm ----
vref vr 0 {vref}
xrr vr vref 0 sky130_fd_pr__res_high_po w=0.35 l=10.5

* ---- bench clock on VOUT (see benches/pgood.sp for vbrk) ----
vck ck 0 pulse(0 1.0 {0.25*tck} 2n 2n {0.5*tck-2n} {tck})
vbrk brk 0 pulse(0 1.0 {0.25*tck+0.2n} 1.8n 1.8n {0.5*tck-1.8n} {tck})
xck1 ck 0 0 vout vout ckb sky130_fd_sc_hd__inv_1
xck2 ckb 0 0 vout vout clk sky130_fd_sc_hd__inv_4

* ---- device under test (supply current sensed at its pin) and its loads ----
vsense vout vout_pg 0
xdut vout_pg 0 vref clk sel pg por_ok pgood
xlpg pg 0 0 vout vout pg_l sky130_fd_sc_hd__inv_1
xlpor por_ok 0 0 vout vout por_l sky130_fd_sc_hd__inv_1
xsel pg_l 0 0 vout vout sel sky130_fd_sc_hd__inv_1

.save v(vout) v(pg) v(por_ok) v(sel) i(vsense)

.control
set num_threads=1
tran 0.1u 1.2m
meas tran t_04 when v(vout)=0.4 rise=1
meas tran t_08 when v(vout)=0.8 rise=1
let por_mid = v(por_ok) - 0.5*v(vout)
meas tran t_por when por_mid=0 rise=1 from=t_04
meas tran por_on_v find v(vout) at=t_por
meas tran por_lo max v(por_ok) from=t_04 to=t_08
let por_lo_mv = 1e3*por_lo
echo "por_lo_mv = $&por_lo_mv"
meas tran pg_pre max v(pg) from=t_04 to=t_por
let pg_pre_mv = 1e3*pg_pre
echo "pg_pre_mv = $&pg_pre_mv"
meas tran i_idle avg i(vsense) from=1.12m to=1.2m
meas tran pg_win min v(pg) from=1.12m to=1.2m
meas tran sel_win min v(sel) from=1.12m to=1.2m
if (pg_win gt 0.75) and (sel_win gt 0.75)
  let pg_idle_na = 1e9*i_idle
  echo "pg_idle_na = $&pg_idle_na"
end
.endc

.end
