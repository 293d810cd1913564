* Bench photodiode cell and load, after "Integrated Energy-Harvesting Photodiodes With
* Diffractive Storage Capacitance", Section IV: photocurrent source || diode (n = 1) ||
* 75 pF junction capacitance || 100 MOhm shunt, behind 1 kOhm series resistance.
* A bench model, not part of the IP. Its light (iph) and diode area (area) are set by the bench
* that uses it (review finding R10).
.subckt wc_photodiode OUT VSS iph=1u area=1
IPH VSS NPD {iph}
DPD NPD VSS wc_dpd area={area}
CJ NPD VSS 75p
RSH NPD VSS 100meg
RS NPD OUT 1k
.model wc_dpd d(is=1e-15 n=1)
.ends wc_photodiode

* Load of the retention domain: a current sink of iload that fades linearly below 0.2 V, so it
* cannot pull VOUT negative, with a 0 V sense source; 400 pF of MIM decoupling sits beside it in
* the bench.
.subckt wc_load OUT VSS iload=1u
VSNS OUT NL 0
BSINK NL VSS I={iload}*min(1, max(v(NL, VSS), 0)/0.2)
.ends wc_load
