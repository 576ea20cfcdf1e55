FATG study: A->H delay of the XNOR module against the driver of the steady pin B
* What it shows: the XNOR module of the hybrid transmission-gate full adder paper, section IV
* (inverter Mp1/Mn1 gives B_b; controlled inverter Mp2/Mn2 with gates on A passes B_b (PMOS) or
* B (NMOS) to H = XNOR(A, B); pass pair Mp3/Mn3, gated by B_b and B, passes A to H when B = 1 and
* restores the level). The paper's figure is not in the stored text: this connection is built
* from its words and is this study's reading. H carries a load capacitor ch.
* B is held at 0 and A rises (A driven by an INV_X1 from an ideal ramp); H falls, and in the
* plan's form its charge leaves through Mn2 into pin B. Three drivers hold B at 0: an ideal
* source, an INV_X1 (Wn 0.74 um, Wp 1.30 um, L 0.13 um, input at VDD) and a 5 kohm resistor.
* The same three drivers are then put on the rearranged form: input inverters give A_b and B_b
* inside the cell, and the module is fed only from them (XNOR(A_b, B_b) = H), so no input pin
* reaches a source or drain.
* Prints, per form and driver: tphl_<form>_<driver>_ps (A 50 % rising to H 50 % falling) and
* tplh_<form>_<driver>_ps (A falling to H rising), the change against the ideal source
* (dtphl_..., dtplh_...), and the peak that pin B (held at 0) reaches while H discharges into it
* (b_bump_inv1_mv, b_bump_5k_mv; plan's form only).
* Schematic only; sizes are this study's, not a design of FATG_X1.
* How to run (one folder per run; corner.inc selects the corner, and the deck fails without it):
*   mkdir RUN && cd RUN && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && export PDK=ihp-sg13g2
*   tt: printf '.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.20\n' > corner.inc
*   ss: printf '.lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n' > corner.inc
*   ngspice -b $ROOT/study/benches/fatg_xnor_driver.sp > run.log 2>&1; grep -i error run.log && exit 1
* The H load is 4 fF; the deck repeats the run at 8 fF (alterparam ch).
.include corner.inc
.param ch=4f

.subckt inv1 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.30u l=0.13u ng=1
.ends

* inner input inverter of the rearranged form
.subckt invi a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends

* XNOR module: h = XNOR(a, b)
.subckt xnorm a b h vdd vss
* Mp1/Mn1: the module's own (weak) inverter on b
xmn1 bb b vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xmp1 bb b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* Mp2/Mn2: controlled inverter, gates on a; passes bb (a = 0) or b (a = 1)
xmp2 h a bb vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xmn2 h a b vss sg13_lv_nmos w=0.74u l=0.13u ng=1
* Mp3/Mn3: pass pair, passes a to h when b = 1 (restores the weak levels)
xmn3 h b a vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp3 h bb a vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
* ideal ramp into the A drivers (A rises at 0.2 ns, falls at 1.2 ns)
vin in 0 pulse({vdd} 0 0.2n 40p 40p 1n 2n)
vhi hi 0 {vdd}

* ---- plan's form: module fed from pins A and B ----
* ideal source on B
xda1 in a1 vdd 0 inv1
vb1 b1 0 0
xm1 a1 b1 h1 vdd 0 xnorm
c1 h1 0 {ch}
* INV_X1 on B (input at VDD, output 0)
xda2 in a2 vdd 0 inv1
xdb2 hi b2 vdd 0 inv1
xm2 a2 b2 h2 vdd 0 xnorm
c2 h2 0 {ch}
* 5 kohm on B
xda3 in a3 vdd 0 inv1
rb3 b3 0 5k
xm3 a3 b3 h3 vdd 0 xnorm
c3 h3 0 {ch}

* ---- rearranged form: input inverters give ab, bb inside; module fed from them ----
xda4 in a4 vdd 0 inv1
vb4 b4 0 0
xia4 a4 ab4 vdd 0 invi
xib4 b4 bb4 vdd 0 invi
xm4 ab4 bb4 h4 vdd 0 xnorm
c4 h4 0 {ch}
xda5 in a5 vdd 0 inv1
xdb5 hi b5 vdd 0 inv1
xia5 a5 ab5 vdd 0 invi
xib5 b5 bb5 vdd 0 invi
xm5 ab5 bb5 h5 vdd 0 xnorm
c5 h5 0 {ch}
xda6 in a6 vdd 0 inv1
rb6 b6 0 5k
xia6 a6 ab6 vdd 0 invi
xib6 b6 bb6 vdd 0 invi
xm6 ab6 bb6 h6 vdd 0 xnorm
c6 h6 0 {ch}

.control
set num_threads=1
foreach chv 4f 8f
  alterparam ch = $chv
  reset
  tran 0.5p 2.2n
  let hv = v(vdd)[0] / 2
  meas tran tphl_plan_ideal trig v(a1) val=hv rise=1 targ v(h1) val=hv fall=1
  meas tran tphl_plan_inv1 trig v(a2) val=hv rise=1 targ v(h2) val=hv fall=1
  meas tran tphl_plan_5k trig v(a3) val=hv rise=1 targ v(h3) val=hv fall=1
  meas tran tphl_fix_ideal trig v(a4) val=hv rise=1 targ v(h4) val=hv fall=1
  meas tran tphl_fix_inv1 trig v(a5) val=hv rise=1 targ v(h5) val=hv fall=1
  meas tran tphl_fix_5k trig v(a6) val=hv rise=1 targ v(h6) val=hv fall=1
  meas tran tplh_plan_ideal trig v(a1) val=hv fall=1 targ v(h1) val=hv rise=1
  meas tran tplh_plan_inv1 trig v(a2) val=hv fall=1 targ v(h2) val=hv rise=1
  meas tran tplh_plan_5k trig v(a3) val=hv fall=1 targ v(h3) val=hv rise=1
  meas tran tplh_fix_ideal trig v(a4) val=hv fall=1 targ v(h4) val=hv rise=1
  meas tran tplh_fix_inv1 trig v(a5) val=hv fall=1 targ v(h5) val=hv rise=1
  meas tran tplh_fix_5k trig v(a6) val=hv fall=1 targ v(h6) val=hv rise=1
  meas tran b2_peak max v(b2)
  meas tran b3_peak max v(b3)
  echo ch = $chv
  let p = 1e12
  let x = tphl_plan_ideal * p
  echo tphl_plan_ideal_ps = $&x
  let x = tphl_plan_inv1 * p
  echo tphl_plan_inv1_ps = $&x
  let x = tphl_plan_5k * p
  echo tphl_plan_5k_ps = $&x
  let x = tphl_fix_ideal * p
  echo tphl_fix_ideal_ps = $&x
  let x = tphl_fix_inv1 * p
  echo tphl_fix_inv1_ps = $&x
  let x = tphl_fix_5k * p
  echo tphl_fix_5k_ps = $&x
  let x = (tphl_plan_inv1 - tphl_plan_ideal) * p
  echo dtphl_plan_inv1_ps = $&x
  let x = (tphl_plan_5k - tphl_plan_ideal) * p
  echo dtphl_plan_5k_ps = $&x
  let x = (tphl_fix_inv1 - tphl_fix_ideal) * p
  echo dtphl_fix_inv1_ps = $&x
  let x = (tphl_fix_5k - tphl_fix_ideal) * p
  echo dtphl_fix_5k_ps = $&x
  let x = tplh_plan_ideal * p
  echo tplh_plan_ideal_ps = $&x
  let x = (tplh_plan_inv1 - tplh_plan_ideal) * p
  echo dtplh_plan_inv1_ps = $&x
  let x = (tplh_plan_5k - tplh_plan_ideal) * p
  echo dtplh_plan_5k_ps = $&x
  let x = tplh_fix_ideal * p
  echo tplh_fix_ideal_ps = $&x
  let x = (tplh_fix_inv1 - tplh_fix_ideal) * p
  echo dtplh_fix_inv1_ps = $&x
  let x = (tplh_fix_5k - tplh_fix_ideal) * p
  echo dtplh_fix_5k_ps = $&x
  let x = b2_peak * 1000
  echo b_bump_inv1_mv = $&x
  let x = b3_peak * 1000
  echo b_bump_5k_mv = $&x
end
quit 0
.endc
.end
