CMAJ study: the 000-vs-111 current step cannot tell majority from AND; the eight-state gap can
* What it shows: a current-summing 3-input stage (the current-mode form of the plan, section 4,
* CMAJ_X1: three NMOS branches from a mirror, switched by A, B, C, summed into a diode-connected
* PMOS that turns the sum into a voltage; an inverter threshold detector; the detector switches
* one unit of output current drawn through a 0 V source, as TERM_IV would take it). The same stage
* is run with three detector sizings: 'maj' (trip between one and two units), 'and' (trip between
* two and three units) and 'or' (trip between zero and one unit). For each sizing it prints the
* output current in all eight input states, the 000-vs-111 step (swing_000_111) and the
* eight-state gap (gap8 = least current of the four majority-true states minus the greatest
* current of the four majority-false states). A majority cell has gap8 near one unit; the AND and
* OR sizings give the same full 000-vs-111 step but gap8 near zero. The sizes are chosen at tt and
* kept at ss, where the 'maj' sizing turns OR-like (gap8 falls) while its step hardly moves.
* Schematic only; sizes are this study's, not a design of CMAJ_X1.
* How to run (one folder per run; corner.inc selects the corner, and the deck fails without it):
*   mkdir RUN && cd RUN && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && export PDK=ihp-sg13g2
*   tt: printf '.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.20\n' > corner.inc
*   ss: printf '.lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n' > corner.inc
*   ngspice -b $ROOT/study/benches/cmaj_threshold.sp > run.log 2>&1; grep -i error run.log && exit 1
* Exit status 1 if the gap arithmetic's self-test fails or a state is missing; ngspice itself
* exits 0 after an error inside .control, hence the grep.
.include corner.inc
.param iunit=10u
.param wpd=0.5u wnd=1u lnd=0.13u lpd=0.13u

vdd vdd 0 {vdd}
* IBIAS stand-in: ideal unit current into an NMOS diode (the mirror reference)
ib vdd vb {iunit}
xmr vb vb 0 0 sg13_lv_nmos w=1u l=0.5u
* three switched mirror branches summed at node s
xma na vb 0 0 sg13_lv_nmos w=1u l=0.5u
xsa s a na 0 sg13_lv_nmos w=1u l=0.13u
xmb nb vb 0 0 sg13_lv_nmos w=1u l=0.5u
xsb s b nb 0 sg13_lv_nmos w=1u l=0.13u
xmc nc vb 0 0 sg13_lv_nmos w=1u l=0.5u
xsc s c nc 0 sg13_lv_nmos w=1u l=0.13u
* M1: diode-connected PMOS turns the summed current into a voltage
xm1 s s vdd vdd sg13_lv_pmos w=2u l=0.5u
* threshold detector: inverter; its sizes set the trip point
xdn det s 0 0 sg13_lv_nmos w={wnd} l={lnd}
xdp det s vdd vdd sg13_lv_pmos w={wpd} l={lpd}
* M2: output switch in series with one unit of mirrored current, drawn from VDD through a 0 V
* source (TERM_IV's input held at VDD)
vout vdd out 0
xm2 out det no 0 sg13_lv_nmos w=1u l=0.13u
xmo no vb 0 0 sg13_lv_nmos w=1u l=0.5u
va a 0 0
vb2 b 0 0
vc c 0 0

.control
set num_threads=1
* accumulators live in the const plot (made before the first analysis), visible from every run
let iv = vector(8)
let vs = vector(8)
* majority-true mask, state index = 4A + 2B + C
compose mask values 0 0 0 1 0 1 1 1
* ---- self-test of the gap arithmetic (worst value first and last, both sides) ----
compose t1 values 0 0 0 10 0 10 10 10
compose t2 values 0 0 0 0 0 0 0 10
compose t3 values 5 0 0 10 0 10 10 10
compose t4 values 0 0 0 10 5 10 10 10
compose t5 values 0 0 0 4 0 10 10 10
compose t6 values 0 0 0 10 0 10 10 4
compose texp values 10 0 5 5 4 4
let tres = vector(6)
let tres[0] = vecmin(t1 + 1e6 * (1 - mask)) - vecmax(t1 - 1e6 * mask)
let tres[1] = vecmin(t2 + 1e6 * (1 - mask)) - vecmax(t2 - 1e6 * mask)
let tres[2] = vecmin(t3 + 1e6 * (1 - mask)) - vecmax(t3 - 1e6 * mask)
let tres[3] = vecmin(t4 + 1e6 * (1 - mask)) - vecmax(t4 - 1e6 * mask)
let tres[4] = vecmin(t5 + 1e6 * (1 - mask)) - vecmax(t5 - 1e6 * mask)
let tres[5] = vecmin(t6 + 1e6 * (1 - mask)) - vecmax(t6 - 1e6 * mask)
let terr = vecmax(abs(tres - texp))
* written so that an expression ngspice cannot evaluate fails the test
if terr < 1e-9
  echo selftest_gap8 = 1
else
  echo selftest FAIL: got $&tres expected $&texp
  quit 1
end
op
let tmpv = v(vdd)
set vddval = "$&tmpv"
echo corner_vdd = $vddval
* ---- the three detector sizings: name, detector PMOS width, NMOS width, NMOS length ----
set names = ( maj and or )
set wps = ( 0.5u 0.15u 4u )
set wns = ( 1u 3u 0.15u )
set lns = ( 0.13u 0.13u 2u )
foreach kk 1 2 3
  set nm = $names[$kk]
  alterparam wpd = $wps[$kk]
  alterparam wnd = $wns[$kk]
  alterparam lnd = $lns[$kk]
  reset
  echo sizing $nm wpd $wps[$kk] wnd $wns[$kk] lnd $lns[$kk]
  let iv = 0 * iv - 1
  foreach a 0 1
    foreach b 0 1
      foreach c 0 1
        let vav = $a * $vddval
        let vbv = $b * $vddval
        let vcv = $c * $vddval
        alter va dc = $&vav
        alter vb2 dc = $&vbv
        alter vc dc = $&vcv
        op
        let iv[4*$a+2*$b+$c] = i(vout)
        let vs[4*$a+2*$b+$c] = v(s)
        let iua = i(vout) * 1e6
        let vsn = v(s)
        echo {$nm}.state_$a$b$c i_out_uA = $&iua v_s = $&vsn
      end
    end
  end
  let okv = vecmin(iv) gt -0.5
  if okv = 1
    echo {$nm}.states_done = 8
  else
    echo FAIL: $nm has a state with no result
    quit 1
  end
  let sw = (iv[7] - iv[0]) * 1e6
  let gap = (vecmin(iv + 1e6 * (1 - mask)) - vecmax(iv - 1e6 * mask)) * 1e6
  echo {$nm}.swing_000_111_uA = $&sw
  echo {$nm}.gap8_uA = $&gap
end
quit 0
.endc
.end
