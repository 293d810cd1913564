* Bench photodiode cell and load, after "Integrated Energy-Harvesting Photodiodes With
* Diffractive Storage Capacitance", Section IV: photocurrent source || diode (n = 1) ||
* 75 pF junction capacitance || 100 MOhm shunt, behind 1 kOhm series resistance.
* A bench model, not part of the IP. Its light (iph) and diode area (area) are set by the bench
* that uses it (review finding R10).
.model wc_dpd d(is=1e-15 n=1)
.subckt wc_photodiode OUT VSS iph=1u area=1
IPH VSS NPD {iph}
DPD NPD VSS wc_dpd area={area}
CJ NPD VSS 75p
RSH NPD VSS 100meg
RS NPD OUT 1k
.ends wc_photodiode

* The same cell with its light and diode size set during the run, as node voltages: IPHU, the
* photocurrent in uA; KA, the diode's size as a multiple of wc_photodiode's area 1. The diode is
* DPD (area 1) and BDX, which carries KA - 1 times DPD's current: together the same junction KA
* times as large, with ngspice's own temperature scaling. IDU gives DPD's current in uA. A bench
* that co-simulates the sequencer's RTL runs one transient only (d_cosim starts the co-simulator
* for a process's first analysis alone), so it cannot size the light in one run and start another.
.subckt wc_photodiode_v OUT VSS IPHU KA IDU
BPH VSS NPD I = 1e-6*v(IPHU, VSS)
VDS NPD ND 0
DPD ND VSS wc_dpd
BDX NPD VSS I = (v(KA, VSS) - 1)*i(VDS)
BID IDU VSS V = 1e6*i(VDS)
CJ NPD VSS 75p
RSH NPD VSS 100meg
RS NPD OUT 1k
.ends wc_photodiode_v

* Load of the retention domain: a current sink of iload that fades linearly below 0.2 V, so it
* cannot pull VOUT negative, with a 0 V sense source; 400 pF of MIM decoupling sits beside it in
* the bench.
.subckt wc_load OUT VSS iload=1u
VSNS OUT NL 0
BSINK NL VSS I={iload}*min(1, max(v(NL, VSS), 0)/0.2)
.ends wc_load
