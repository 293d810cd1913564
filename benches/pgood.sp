* pgood bench: rising threshold at three clock rates, falling threshold at 250 kHz
*
* pgood with its divider on VOUT, which a ramp source drives through 1 kOhm (res_high_po) into
* 400 pF of cap_mim_m3_1. The clock is a pulse through sky130_fd_sc_hd__inv_1 -> inv_4 powered from
* VOUT (real edges, VOUT levels). VREF is a 0.90 V source behind 10 kOhm. PG and POR_OK each drive
* one sky130_fd_sc_hd__inv_1 input on VOUT (the sequencer's and the clock mux's inputs).
* Each run holds VOUT at v_lo = 1.04 V for 10 periods, then ramps it to v_hi = 1.16 V at 1 mV a
* period: only across the rising limits (1.05-1.15 V), starting below the lower one, so that a
* threshold below 1.05 V still reads below it (PG rises during the hold, at ~1.04 V, as with the
* shorted divider unit of tests/faults), and one above 1.15 V gives no value. A rising run stops
* once PG has risen. (The ramp ran 1.0 -> 1.2 V before: same slope, same figures, design note 48.)
*   run 1: fclk_lo (4 kHz, below the slowest start-up ring, 5.9 kHz at ss_cold) -> vth_rise
*   run 2: fclk    (250 kHz, bench clock)            -> vth_rise; then, after 10 periods at v_hi,
*          v_hi -> 0.9 V at 2 mV a period, stopped once PG has fallen        -> vth_fall
*   run 3: fclk_hi (1 MHz, above the fastest start-up ring)                   -> vth_rise
* A mismatch sample (the kit's MC_MM_SWITCH = 1) ramps up only, also in run 2 (R14).
* The PG latch starts reset and POR_OK high (.ic), as after a power-up below 1.0 V.
* SEL is held low: the thresholds are judged on ring-rate clocks, which clock the stage while the
* sequencer's SEL is low, and SEL low holds the missing-clock detector in reset (its own bench is
* benches/missclk.sp).
* Prints vth_rise (V, three values), vth_fall (V).

.param fclk_lo = 4e3
.param fclk = 250e3
.param fclk_hi = 1e6
* run selector: the clock rate of the run now simulated, and whether it ramps back down
.param fck = 4e3
.param down = 0
.param tck = {1/fck}

* ---- VOUT: ramp source, 1 kOhm, 400 pF ----
* t_up: the end of the rising ramp, in periods; t_dn: the end of the falling one (at 0.9 V)
.param v_lo = 1.04
.param v_hi = 1.16
.param t_up = {10 + (v_hi - v_lo)/1m}
.param t_dn = {t_up + 10 + (v_hi - 0.9)/2m}
vramp vs 0 pwl(0 {v_lo} {10*tck} {v_lo} {t_up*tck} {v_hi} {(t_up+10)*tck} {v_hi} {t_dn*tck} {v_hi-(v_hi-0.9)*down})
xrs vs vout 0 sky130_fd_pr__res_high_po w=5.73 l=16.5
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 m=10

* ---- 0.90 V reference behind 10 kOhm ----
vref vr 0 {vref}
xrr vr vref 0 sky130_fd_pr__res_high_po w=0.35 l=10.5

* ---- bench clock on VOUT ----
* A 1.0 V pulse with 2 ns edges: rising edge (decision) at tck/4, falling edge at 3 tck/4.
vck ck 0 pulse(0 1.0 {0.25*tck} 2n 2n {0.5*tck-2n} {tck})
* vbrk drives nothing: its corners, 0.2 ns into each clock edge, are solver breakpoints. Alone, a
* pulse corner lets ngspice take its next step across the whole edge and the latch's decision
* (also with chgtol=1e-18 method=gear: vth_rise 1.016 V at 20 kHz, tt, against 1.100 V).
vbrk brk 0 pulse(0 1.0 {0.25*tck+0.2n} 1.8n 1.8n {0.5*tck-1.8n} {tck})
xck1 ck 0 0 vout vout ckb sky130_fd_sc_hd__inv_1
xck2 ckb 0 0 vout vout clk sky130_fd_sc_hd__inv_4

* ---- device under test and its loads ----
vsel sel 0 0
xdut vout 0 vref clk sel pg por_ok pgood
xlpg pg 0 0 vout vout pg_l sky130_fd_sc_hd__inv_1
xlpor por_ok 0 0 vout vout por_l sky130_fd_sc_hd__inv_1

* defined start: PG latch reset (Q = 0, XL = 1), power-on reset released (PX high)
.ic v(xdut.q)=0 v(xdut.xl)=1.0 v(xdut.px)=1.0

.save v(vout) v(pg) v(por_ok) v(pflo) v(pf) v(pfhi) v(pmm)
* the ramp's ends in periods, for the control block
.csparam n_up = {t_up + 2}
.csparam n_dn = {t_dn + 2}
* the three rates as node voltages, read once by the control block
vpflo pflo 0 {fclk_lo}
vpf pf 0 {fclk}
vpfhi pfhi 0 {fclk_hi}
* 1 in a mismatch sample (the kit's MC_MM_SWITCH): those runs only ramp up (R14)
vpmm pmm 0 {MC_MM_SWITCH}

.control
set num_threads=1
op
let f1 = v(pflo)
let f2 = v(pf)
let f3 = v(pfhi)
let mm1 = v(pmm)
set f_lo = $&f1
set f_mid = $&f2
set f_hi = $&f3
set mm = $&mm1

* run 1: rising at fclk_lo; the run stops once PG has risen
alterparam fck = $f_lo
alterparam down = 0
reset
stop when v(pg) > 0.8
let t_step = 0.025/$f_lo
let t_stop = n_up/$f_lo
tran $&t_step $&t_stop
meas tran vr_lo find v(vout) when v(pg)=0.5 rise=1
echo "vth_rise = $&vr_lo"
delete all

* run 2: rising at fclk, then (nominal runs only) falling
alterparam fck = $f_mid
if $mm > 0.5
  alterparam down = 0
  reset
  stop when v(pg) > 0.8
  let t_step = 0.025/$f_mid
  let t_stop = n_up/$f_mid
  tran $&t_step $&t_stop
  meas tran vr_mid find v(vout) when v(pg)=0.5 rise=1
  echo "vth_rise = $&vr_mid"
  delete all
else
  alterparam down = 1
  reset
  let t_step = 0.025/$f_mid
  let t_stop = n_dn/$f_mid
  set t_dn_s = $&t_stop
  stop when v(pg) > 0.8
  tran $&t_step $&t_stop
  if time[length(time)-1] < $t_dn_s
    delete all
    stop when v(pg) < 0.2
    resume
  end
  meas tran vr_mid find v(vout) when v(pg)=0.5 rise=1
  meas tran vf_mid find v(vout) when v(pg)=0.5 fall=1
  echo "vth_rise = $&vr_mid"
  echo "vth_fall = $&vf_mid"
  delete all
end

* run 3: rising at fclk_hi
alterparam fck = $f_hi
alterparam down = 0
reset
stop when v(pg) > 0.8
let t_step = 0.025/$f_hi
let t_stop = n_up/$f_hi
tran $&t_step $&t_stop
meas tran vr_hi find v(vout) when v(pg)=0.5 rise=1
echo "vth_rise = $&vr_hi"
.endc

.end
