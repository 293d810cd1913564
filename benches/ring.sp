ring: start-up ring oscillator loaded by clock_gen (level shifter, doubler, mux, drivers)
* ring_osc drives clock_gen's RING input, as in wold_charge; clock_gen's outputs carry the power
* stage's gate loads as MIM capacitors (PH_P, PH_S 0.1 pF, PH_SB 0.2 pF) and RING_LS, CLK_ST one
* sky130_fd_sc_hd__inv_1 input each (sequencer, pgood). VIN comes from a ramp source through the
* photodiode cell's 1 kOhm series resistance with its 75 pF junction capacitance; a 0 V source
* at ring_osc's VIN pin senses the ring's own current. STOP and POR_OK come from pulse sources
* through 1 kOhm and a sky130_fd_sc_hd__inv_1 pair on VOUT (real edges, VOUT levels).
*
* run a: VIN ramped 0 -> {vdd} in 1 ms (slow light-on), VOUT = 0 (VMAX = VIN), STOP = POR_OK = 0.
*        Over 1.05-1.30 ms (from 50 us after the ramp; >= 6 periods at 25 kHz): swing_pct (peak
*        to peak of RING over VIN, %), f_khz (rising edges of RING), i_ring_na (mean current into
*        ring_osc's VIN pin), ls_ok (1 if RING_LS comes within 10 % of 0 and of VMAX).
* run b: VOUT = 1.8 V through 1 kOhm, so clock_gen's selector holds VMAX at ~1.8 V (review R4);
*        VIN = {vdd} (10 us ramp). Over 150-400 us: ls_ok_18 (RING_LS within 10 % of both rails,
*        VMAX above 1.7 V), f_khz_18 (rising edges of RING_LS).
*        POR_OK rises at 400 us: over 410-500 us f_khz_por (rising edges of RING_LS) and
*        i_ring_por_na (mean VIN current of the ring), the ring's fast mode (VOUT above POR_OK's
*        release, the stage's clock on the ring alone: row ring_hold).
*        Then the stop test on the same run: STOP rises at 500 us and falls at 700 us. halt_ok
*        (1 if RING stays parked high from 550 to 700 us), i_stop_na (mean VIN current of the
*        ring from 600 to 700 us), restarted (1 if RING moves again before 850 us) and
*        restart_us (from STOP falling to RING's first falling edge; printed only if it
*        restarted). i_stop_na may be slightly negative at tt: the gate current of the run
*        switch, whose gate sits at STOP (1.8 V) while stopped, returns through the VIN pin.

.param tramp = 1m
.param vo = 0
.param tpor = 1
.param tstop = 1
.param tgo = 1

* ---- input: ramp source, the cell's 1 kOhm series resistance and 75 pF junction capacitance ----
vramp nr 0 pwl(0 0 {tramp} {vdd})
rcell nr vin 1k
ccell vin 0 75p
* ring_osc's VIN pin, sensed
vsr vin vin_r 0

* ---- VOUT: source through 1 kOhm (res_high_po 5.73 x 16.5) ----
vvo nvo 0 {vo}
xrvo nvo vout 0 sky130_fd_pr__res_high_po w=5.73 l=16.5

* ---- POR_OK and STOP: pulse sources through 1 kOhm, inv_1 pair on VOUT ----
vpor npor 0 pwl(0 0 {tpor} 0 {tpor+10n} 1.8)
rpor npor npor1 1k
xpor1 npor1 0 0 vout vout npor2 sky130_fd_sc_hd__inv_1
xpor2 npor2 0 0 vout vout por_ok sky130_fd_sc_hd__inv_1
vstp nstp 0 pwl(0 0 {tstop} 0 {tstop+10n} 1.8 {tgo} 1.8 {tgo+10n} 0)
rstp nstp nstp1 1k
xstp1 nstp1 0 0 vout vout nstp2 sky130_fd_sc_hd__inv_1
xstp2 nstp2 0 0 vout vout stop sky130_fd_sc_hd__inv_1
* SEL and SEQ_CLK held low (the sequencer in reset), through 1 kOhm
rsel sel 0 1k
rseq seq_clk 0 1k

* ---- devices under test ----
xring vin_r 0 stop por_ok ring ring_osc
xcg vin vout vmax 0 ring seq_clk sel por_ok ph_p ph_s ph_sb clk_st ring_ls clock_gen

* ---- clock_gen's loads: the power stage's gates, the sequencer's and pgood's inputs ----
xlp ph_p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xls ph_s 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xlsb ph_sb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlrl ring_ls 0 0 vout vout rl_l sky130_fd_sc_hd__inv_1
xlck clk_st 0 0 vout vout ck_l sky130_fd_sc_hd__inv_1

.save v(vin_r) i(vsr) v(ring) v(ring_ls) v(vmax)

.control
set num_threads=1
* Figures come from the waveforms on a uniform time grid over fixed windows, so a circuit that
* does not oscillate gives a figure that fails its row (or no value), never a void run.
* Edges are crossings of half the mean supply: count, first and last crossing time.

* ---- run a: slow ramp, VOUT = 0; window 1.05-1.30 ms ----
tran 50n 1.3m
linearize v(ring) v(ring_ls) v(vin_r) v(vmax) i(vsr)
let dt = time[1] - time[0]
let n0 = floor(1.05e-3/dt)
let n1 = length(time) - 1
let a_r = v(ring)[n0,n1]
let a_l = v(ring_ls)[n0,n1]
let a_t = time[n0,n1]
let a_vin = mean(v(vin_r)[n0,n1])
let a_vmx = mean(v(vmax)[n0,n1])
let a_n = length(a_r)
let a_x0 = a_r[0,a_n-2]
let a_x1 = a_r[1,a_n-1]
let a_tt = a_t[1,a_n-1]
let a_up = (a_x0 lt 0.5*a_vin) & (a_x1 ge 0.5*a_vin)
let a_cnt = mean(a_up)*length(a_up)
let a_tl = vecmax(a_tt*a_up)
let a_tf = vecmin(a_tt*a_up + (1 - a_up))
let a_ok = a_cnt ge 2
let a_den = (a_tl - a_tf)*a_ok + (1 - a_ok)
let swing_pct = 100*(vecmax(a_r) - vecmin(a_r))/a_vin
let f_khz = 1e-3*(a_cnt - 1)*a_ok/a_den
let i_ring_na = 1e9*mean(i(vsr)[n0,n1])
let ls_ok = (vecmax(a_l) ge 0.9*a_vmx) & (vecmin(a_l) le 0.1*a_vmx)
print swing_pct f_khz i_ring_na ls_ok

* ---- run b: VMAX held at 1.8 V (window 150-400 us), POR_OK high (410-500 us), then stop (550-700 us) and restart ----
alterparam tramp = 10u
alterparam vo = 1.8
alterparam tpor = 400u
alterparam tstop = 500u
alterparam tgo = 700u
reset
tran 20n 850u
linearize v(ring) v(ring_ls) v(vin_r) v(vmax) i(vsr)
let dt = time[1] - time[0]
let n0 = floor(150e-6/dt)
let n1 = floor(400e-6/dt)
let b_l = v(ring_ls)[n0,n1]
let b_t = time[n0,n1]
let b_vmx = mean(v(vmax)[n0,n1])
let b_n = length(b_l)
let b_x0 = b_l[0,b_n-2]
let b_x1 = b_l[1,b_n-1]
let b_tt = b_t[1,b_n-1]
let b_up = (b_x0 lt 0.5*b_vmx) & (b_x1 ge 0.5*b_vmx)
let b_cnt = mean(b_up)*length(b_up)
let b_tl = vecmax(b_tt*b_up)
let b_tf = vecmin(b_tt*b_up + (1 - b_up))
let b_ok = b_cnt ge 2
let b_den = (b_tl - b_tf)*b_ok + (1 - b_ok)
let f_khz_18 = 1e-3*(b_cnt - 1)*b_ok/b_den
let ls_ok_18 = (vecmax(b_l) ge 0.9*b_vmx) & (vecmin(b_l) le 0.1*b_vmx) & (b_vmx gt 1.7)
* stop: RING parked high from 550 to 700 us; current over 600-700 us
let n2 = floor(550e-6/dt)
let n3 = floor(700e-6/dt)
let n4 = floor(600e-6/dt)
let c_vin = mean(v(vin_r)[n2,n3])
let halt_ok = vecmin(v(ring)[n2,n3]) ge 0.9*c_vin
let i_stop_na = 1e9*mean(i(vsr)[n4,n3])
* restart: RING's first falling edge after STOP falls at 700 us
let c_r = v(ring)[n3,length(time)-1]
let c_t = time[n3,length(time)-1]
let c_n = length(c_r)
let c_x0 = c_r[0,c_n-2]
let c_x1 = c_r[1,c_n-1]
let c_tt = c_t[1,c_n-1]
let c_dn = (c_x0 gt 0.5*c_vin) & (c_x1 le 0.5*c_vin)
let restarted = (mean(c_dn)*length(c_dn)) ge 1
* POR_OK high (fast mode): window 410-500 us
let n5 = floor(410e-6/dt)
let n6 = floor(500e-6/dt)
let p_l = v(ring_ls)[n5,n6]
let p_t = time[n5,n6]
let p_vmx = mean(v(vmax)[n5,n6])
let p_n = length(p_l)
let p_x0 = p_l[0,p_n-2]
let p_x1 = p_l[1,p_n-1]
let p_tt = p_t[1,p_n-1]
let p_up = (p_x0 lt 0.5*p_vmx) & (p_x1 ge 0.5*p_vmx)
let p_cnt = mean(p_up)*length(p_up)
let p_tl = vecmax(p_tt*p_up)
let p_tf = vecmin(p_tt*p_up + (1 - p_up))
let p_ok = p_cnt ge 2
let p_den = (p_tl - p_tf)*p_ok + (1 - p_ok)
let f_khz_por = 1e-3*(p_cnt - 1)*p_ok/p_den
let i_ring_por_na = 1e9*mean(i(vsr)[n5,n6])
print ls_ok_18 f_khz_18 f_khz_por i_ring_por_na halt_ok i_stop_na restarted
if restarted
  let restart_us = 1e6*(vecmin(c_tt*c_dn + (1 - c_dn)) - 700e-6)
  print restart_us
end
.endc
.end
