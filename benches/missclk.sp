* missclk bench: pgood's missing-clock detector alone, at a fixed VOUT
*
* VOUT comes from a source through 1 kOhm (res_high_po) into 400 pF of cap_mim_m3_1: it ramps from
* 0 to vpk = max(vout_mc, 1.2 V) in 100 us (every node starts at 0 V, so the power-on reset releases
* and starts the detector's reference as in the converter), holds there to 150 us, so that the
* latch is set above its 1.10 V threshold, and settles at vout_mc by 170 us (below 1.10 V, PG
* stays high down to its falling threshold). VREF is a 0.90 V source behind 1 kOhm. The clock is
* a pulse through sky130_fd_sc_hd__inv_1 -> inv_4 powered from VOUT (real edges, VOUT levels),
* rising at (n + 1/4) tck and falling at (n + 3/4) tck (run 3: at 125 us + n tck and half a period
* later); a gate (ven, vhi) stops it. SEL is a source on VOUT levels. PG and POR_OK each drive one
* sky130_fd_sc_hd__inv_1 on VOUT. The PG latch is set by the first decision after the power-on
* reset's release with VOUT above 1.10 V.
* Four runs (alterparam mcase, reset):
*   1. 250 kHz; SEL rises at 200 us; the clock stops high after its rising edge at 261 us.
*   2. the same, stopped low after its falling edge at 263 us.
*   (Runs 1 and 2 end once PG has fallen to 0.1 V, or 150 us after the clock's last edge.)
*   3. SEL low all through; a 4 kHz clock (the slowest start-up ring) to 1.4 ms: no trip from
*      0.4 ms (after the second decision; the first, at 125 us, sets PG) on.
*   4. handover gap: the clock stops low after its falling edge at 199 us, SEL rises at 201 us and
*      the clock restarts with its rising edge at 213 us (12 us later), then runs at 250 kHz to
*      401 us: no trip; the block's mean VOUT current over 300-400 us (25 periods).
* Prints
*   trip_high_us, trip_low_us (us)  from the clock's last edge to PG falling through VOUT/2 in
*                                   runs 1 and 2; no value unless PG is high at that edge and
*                                   falls within 150 us of it
*   miss_max_us, miss_min_us (us)   the larger and the smaller of the two (no value unless both)
*   false_trips                     how many of runs 3 and 4 saw PG fall after its window began
*                                   (no value if PG was not high when the window began)
*   mc_na (nA)                      mean current into pgood's VOUT pin in run 4 (the clock
*                                   buffer's own supply current is not included); no value
*                                   unless PG stayed high from SEL's rise on

.param vout_mc = 1.5
.param fclk = 250e3
.param fclk_lo = 4e3
* run selector: 1 stuck high, 2 stuck low, 3 SEL low at fclk_lo, 4 handover gap
.param mcase = 1
.param fck = {mcase == 3 ? fclk_lo : fclk}
.param tck = {1/fck}
.param tdl = {mcase == 3 ? 125u : 0.25*tck}
.param vpk = {max(vout_mc, 1.2)}
* clock gate: ven = 0 stops the pulse, vhi = 1 holds the clock high
.param t_off = {mcase == 1 ? 65.5*tck : mcase == 2 ? 66*tck : mcase == 4 ? 49.875*tck : 1}
.param t_on = {mcase == 4 ? 53*tck : 2}
.param t_sel = {mcase == 3 ? 1 : mcase == 4 ? 50.25*tck : 50*tck}

* ---- VOUT: ramp source, 1 kOhm, 400 pF ----
vramp vs 0 pwl(0 0 100u {vpk} 150u {vpk} 170u {vout_mc})
xrs vs vout 0 sky130_fd_pr__res_high_po w=5.73 l=16.5
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 m=10

* ---- 0.90 V reference behind 1 kOhm ----
vref vr 0 {vref}
xrr vr vref 0 sky130_fd_pr__res_high_po w=5.73 l=16.5

* ---- bench clock on VOUT, with its gate ----
vckp ckp 0 pulse(0 {vout_mc} {tdl} 2n 2n {0.5*tck-2n} {tck})
* vbrk drives nothing: its corners are solver breakpoints 0.2 ns into each edge (benches/pgood.sp)
vbrk brk 0 pulse(0 1.0 {tdl+0.2n} 1.8n 1.8n {0.5*tck-1.8n} {tck})
ven en 0 pwl(0 1 {t_off} 1 {t_off+2n} 0 {t_on} 0 {t_on+2n} {mcase == 4 ? 1 : 0})
vhi hi 0 pwl(0 0 {t_off} 0 {t_off+2n} {mcase == 1 ? 1 : 0})
bck ck 0 v = v(ckp)*v(en) + {vout_mc}*v(hi)
xck1 ck 0 0 vout vout ckb sky130_fd_sc_hd__inv_1
xck2 ckb 0 0 vout vout clk sky130_fd_sc_hd__inv_4

* ---- SEL on VOUT levels ----
vsel sel 0 pwl(0 0 {t_sel} 0 {t_sel+10n} {vout_mc})

* ---- device under test (supply current sensed at its pin) and its loads ----
vsense vout vout_pg 0
xdut vout_pg 0 vref clk sel pg por_ok pgood
xlpg pg 0 0 vout vout pg_l sky130_fd_sc_hd__inv_1
xlpor por_ok 0 0 vout vout por_l sky130_fd_sc_hd__inv_1

.save v(vout) v(pg) v(clk) v(sel) i(vsense) v(pv) v(pf)
* the bench's parameters as node voltages, read once by the control block
vpv pv 0 {vout_mc}
vpf pf 0 {fclk}

.control
set num_threads=1
op
let vh = v(pv)/2
let tck0 = 1/v(pf)
set vhalf = $&vh
set tck = $&tck0

* run 1: stopped high; run 2: stopped low
set ok1 = 0
set ok2 = 0
alterparam mcase = 1
reset
let t_end = 65.25*$tck + 150e-6
let t_stp = 65.5*$tck + 1e-6
set te = $&t_end
stop when time > $&t_stp
tran 0.1u $&t_end
if time[length(time)-1] < $te
  delete all
  stop when v(pg) < 0.1
  resume
end
delete all
meas tran tl_1 when v(clk)=$vhalf cross=LAST
meas tran pgl_1 find v(pg) at=tl_1
meas tran pgmin_1 min v(pg) from=tl_1
if (pgl_1 gt $vhalf) and (pgmin_1 lt $vhalf)
  meas tran tf_1 when v(pg)=$vhalf fall=1 from=tl_1
  let trip_high_us = 1e6*(tf_1 - tl_1)
  echo "trip_high_us = $&trip_high_us"
  set th = $&trip_high_us
  set ok1 = 1
end

alterparam mcase = 2
reset
let t_end = 65.75*$tck + 150e-6
let t_stp = 66*$tck + 1e-6
set te = $&t_end
stop when time > $&t_stp
tran 0.1u $&t_end
if time[length(time)-1] < $te
  delete all
  stop when v(pg) < 0.1
  resume
end
delete all
meas tran tl_2 when v(clk)=$vhalf cross=LAST
meas tran pgl_2 find v(pg) at=tl_2
meas tran pgmin_2 min v(pg) from=tl_2
if (pgl_2 gt $vhalf) and (pgmin_2 lt $vhalf)
  meas tran tf_2 when v(pg)=$vhalf fall=1 from=tl_2
  let trip_low_us = 1e6*(tf_2 - tl_2)
  echo "trip_low_us = $&trip_low_us"
  set tlo = $&trip_low_us
  set ok2 = 1
end

if $ok1 * $ok2 gt 0.5
  let miss_max_us = ($th + $tlo + abs($th - $tlo))/2
  let miss_min_us = ($th + $tlo - abs($th - $tlo))/2
  echo "miss_max_us = $&miss_max_us"
  echo "miss_min_us = $&miss_min_us"
end

* run 3: SEL low, 4 kHz; the window is 0.4-1.4 ms, after the second decision (375 us)
alterparam mcase = 3
reset
tran 0.1u 1.4m
meas tran pgw_3 find v(pg) at=0.4m
meas tran pgmin_3 min v(pg) from=0.4m to=1.4m
let valid_3 = pgw_3 gt $vhalf
let fell_3 = pgmin_3 lt $vhalf
set v3 = $&valid_3
set f3 = $&fell_3

* run 4: handover gap, then 250 kHz; the window starts as SEL rises
alterparam mcase = 4
reset
let t_sel4 = 50.25*$tck
set ts4 = $&t_sel4
let t_end = 100.25*$tck
tran 0.1u $&t_end
meas tran pgw_4 find v(pg) at=$ts4
meas tran pgmin_4 min v(pg) from=$ts4
let valid_4 = pgw_4 gt $vhalf
let fell_4 = pgmin_4 lt $vhalf
set v4 = $&valid_4
set f4 = $&fell_4
meas tran i_mc avg i(vsense) from=300u to=400u
if $v4 * (1 - $f4) gt 0.5
  let mc_na = 1e9*i_mc
  echo "mc_na = $&mc_na"
end

if $v3 * $v4 gt 0.5
  let false_trips = $f3 + $f4
  echo "false_trips = $&false_trips"
end
.endc

.end
