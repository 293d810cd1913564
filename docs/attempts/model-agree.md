# The model against the transistors (row model_agree)

Row: the model's Vout within 8 % of the transistor reference's at 20 kHz, 250 kHz and 2 MHz, Vin
0.40 V, 1 uA, every corner (the locked limits). Bench: scripts/model_bench.py (bench model): block
simulations of the extracted power_stage and of clock_gen give the parameters, model/ solves Vout
with R_on(VMAX = Vout) (R2), and the reference (power_stage and clock_gen on the bench clock, SEL
tied high by a kit tie cell, the photodiode cell and the load) runs at each frequency from .ic at
the model's Vout (R14).

| # | change | run | figure |
|---|---|---|---|
| 1 | first cut: R_1 = (1/4)^2 / (C_IN f) (C_IN's own swing), R_CL = 1 / (2 f C_L); the reference sized its cell as the steady bench does and opened the hold | scratch runs of scripts/model_bench.py's passes at tt (design note 36) | at 20 kHz the cell did not hold the input: mean VIN 0.367 V, then 0.417 V after one light correction, Vout 0.97-1.19 V with it; model 0.83 V by hand at 0.40 V. No agreement to judge |
| 2 | the reference keeps the 100 Ohm hold with the cell lit to carry the draw; R_1 = the source's resistance; the output term from the series phase joining the stack to C_L (note 36) | `signoff sim signoff/wold_charge.toml model --corner tt`, then `ss_cold` and `ff_hot` | tt: 20 kHz 0.974 model / 1.0087 transistors, 250 kHz 1.5012 / 1.5104, 2 MHz 1.508 / 1.5244: err_pct 3.43 % (met). ss_cold and ff_hot: at 20 kHz the model finds no Vout that carries 1 uA, and the transistors collapse too (ss_cold: VOUT 0.0006 V at the end of the reference; ff_hot: 0.65 V and falling), so there is no error to figure |

Why the 20 kHz point collapses at ss_cold and ff_hot (the model's parameters of attempt 2):
- ss_cold: C_ST is 242 pF at the cap-low corner, so R_SSL alone is 3 / (242 pF x 20 kHz) =
  620 kOhm and leaves ~0.93 V at 1.03 uA; below ~1 V of VMAX the switches without a native
  helper (TOP3's top, VIN-BOT1) rise to 30-45 kOhm at ss 0 C (R_on C_ST ~ 10 us against a 25 us
  phase), the stage's loss grows as VOUT falls, and VOUT runs down. R2 budgeted >= 0.92 V there with
  the switches at their steady R_on and no margin for this feedback.
- ff_hot: clock_gen draws 0.67 uA at VMAX 0.8 V and 1.19 uA at 1.8 V with its clock stopped (the
  drive table's static current): leakage of its low-threshold PMOS at 70 C (the RC delay's
  0.42/0.35 pull-up ~150 nA, the sense gates' stacked 0.35-long PMOS ~35 nA each) and ~0.2 uA
  through the selector's cut VIN path (XSA, XSC). At 20 kHz that is a 70 % heavier load than the
  1 uA, which the 20 kHz stage cannot carry.
