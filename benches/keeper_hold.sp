* keeper_hold: every hold state of TH22_1, TH23_1, TH34W2_1 and TH22R_1 held 100 us; YB and Y against their rails
* Architecture, section 3 "Keeper requirement": at ss, 1.08 V, 125 C, after each hold state is held for
* 100 us of simulated time, the inner node YB and Y stay within 10 % of their rails (design review DR12:
* 1 us would pass a gate with no Hold devices). signoff supplies the models, .temp, {vdd} and the
* extracted cells; the .param lines here are defaults for a run by hand only.
*
* Instances xS_CELL_BITS: S is the held state (s1: Y = 1, YB at VSS; s0: Y = 0, YB at VDD), BITS the
* hold vector in port order (A B [C [D]]). Hold vectors are those with 1 <= weighted sum < threshold:
*   TH22_1   A+B >= 2        10 01                                  2 vectors x 2 states
*   TH23_1   A+B+C >= 2      100 010 001                            3 x 2
*   TH34W2_1 2A+B+C+D >= 3   1000 0100 0010 0001 0110 0101 0011     7 x 2
*   TH22R_1  A+B >= 2        10 01, RESET_B at VDD throughout       2 x 2        = 28 instances
* Reaching a state without a race, all copies in one transient:
*   s1: inputs at VDD from 0 s (Set: the operating point is unique), then at t_edge only the inputs that
*       the vector holds at 0 fall (net fall); every vector passed on the way holds or sets, none resets.
*   s0: inputs at 0 V from 0 s (Reset), then at t_edge only the inputs that the vector holds at 1 rise
*       (net rise); every vector passed is below the threshold, none sets.
* The hold lasts t_hold = 100 us from the end of the edge; the figures are read from t_settle = 100 ns
* after it to the end of the run (window net win).
* Load: 23.4 fF on each Y, the characteriser's table entry (1, 1), where the Verilog delays are taken. The
* hold is a DC balance of Hold devices against the leakage of the off networks: a capacitor on Y draws no
* current once Y has settled, well inside t_settle, so the load moves only the edge, not the figure.
*
* Figure, one per instance: droop_pct = 100 * max(|v(YB) - its rail|, |v(Y) - its rail|) / v(vdd) over the
* window, in % of VDD; the [[spec]] row keeper_hold holds every value to max = 10. The line before each
* names the instance and gives YB's and Y's parts; the last line names the worst instance.
*
* Hand check at ss, 1.08 V, 125 C, xs1_th22_10 (Y = 1, A = 1, B = 0), by DC operating points of the
* extracted TH22_1 with YB forced by a source (decks not in the repository, run on the tree of f45d3a9
* with this bench): net leakage into YB at 0 V 0.596 nA (0.444 nA with the
* Hold devices removed), its conductance through the Hold1 path 128 nA/mV, so YB = 0.596 nA / 0.128 mS
* = 4.66 uV; this deck gives 4.65 uV (0.000431 % of VDD in .ci/run on a clean clone of f7998e1). Without the Hold devices (the [[fault]] th22_hold_removed)
* YB holds 5.9 fF (a ramp of 10.8 mV/ns takes 63.8 nA: 63.4 nA from the source, 0.38 nA of leakage),
* leaks up by 0.41 nA (the mean of 0.444 nA at 0 V and 0.376 nA at 0.108 V) and starts at -56 mV after
* B's fall, so it reaches 10 % of VDD after 5.9 fF x 0.164 V / 0.41 nA = 2.4 us; a transient of that
* extracted cell (the same decks): 2.27 us.

.param vdd=1.08
.param t_edge=10n t_ramp=100p t_settle=100n t_hold=100u
.param t_stop={t_edge + t_ramp + t_hold}

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vfall fall 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_ramp} 0)
vrise rise 0 pwl(0 0 {t_edge} 0 {t_edge + t_ramp} {vdd})
* window of the figures: 1 V from t_edge + t_ramp + t_settle on
vwin win 0 pwl(0 0 {t_edge + t_ramp + t_settle} 0 {t_edge + t_ramp + t_settle + 1p} 1)

* TH22_1: A B Y VDD VSS
xs1_th22_10 hi fall y_s1_th22_10 vdd 0 TH22_1
xs1_th22_01 fall hi y_s1_th22_01 vdd 0 TH22_1
xs0_th22_10 rise 0 y_s0_th22_10 vdd 0 TH22_1
xs0_th22_01 0 rise y_s0_th22_01 vdd 0 TH22_1

* TH23_1: A B C Y VDD VSS
xs1_th23_100 hi fall fall y_s1_th23_100 vdd 0 TH23_1
xs1_th23_010 fall hi fall y_s1_th23_010 vdd 0 TH23_1
xs1_th23_001 fall fall hi y_s1_th23_001 vdd 0 TH23_1
xs0_th23_100 rise 0 0 y_s0_th23_100 vdd 0 TH23_1
xs0_th23_010 0 rise 0 y_s0_th23_010 vdd 0 TH23_1
xs0_th23_001 0 0 rise y_s0_th23_001 vdd 0 TH23_1

* TH34W2_1: A B C D Y VDD VSS
xs1_th34w2_1000 hi fall fall fall y_s1_th34w2_1000 vdd 0 TH34W2_1
xs1_th34w2_0100 fall hi fall fall y_s1_th34w2_0100 vdd 0 TH34W2_1
xs1_th34w2_0010 fall fall hi fall y_s1_th34w2_0010 vdd 0 TH34W2_1
xs1_th34w2_0001 fall fall fall hi y_s1_th34w2_0001 vdd 0 TH34W2_1
xs1_th34w2_0110 fall hi hi fall y_s1_th34w2_0110 vdd 0 TH34W2_1
xs1_th34w2_0101 fall hi fall hi y_s1_th34w2_0101 vdd 0 TH34W2_1
xs1_th34w2_0011 fall fall hi hi y_s1_th34w2_0011 vdd 0 TH34W2_1
xs0_th34w2_1000 rise 0 0 0 y_s0_th34w2_1000 vdd 0 TH34W2_1
xs0_th34w2_0100 0 rise 0 0 y_s0_th34w2_0100 vdd 0 TH34W2_1
xs0_th34w2_0010 0 0 rise 0 y_s0_th34w2_0010 vdd 0 TH34W2_1
xs0_th34w2_0001 0 0 0 rise y_s0_th34w2_0001 vdd 0 TH34W2_1
xs0_th34w2_0110 0 rise rise 0 y_s0_th34w2_0110 vdd 0 TH34W2_1
xs0_th34w2_0101 0 rise 0 rise y_s0_th34w2_0101 vdd 0 TH34W2_1
xs0_th34w2_0011 0 0 rise rise y_s0_th34w2_0011 vdd 0 TH34W2_1

* TH22R_1: A B RESET_B Y VDD VSS (RESET_B released: the hold states of TH22)
xs1_th22r_10 hi fall hi y_s1_th22r_10 vdd 0 TH22R_1
xs1_th22r_01 fall hi hi y_s1_th22r_01 vdd 0 TH22R_1
xs0_th22r_10 rise 0 hi y_s0_th22r_10 vdd 0 TH22R_1
xs0_th22r_01 0 rise hi y_s0_th22r_01 vdd 0 TH22R_1

* loads: 23.4 fF, the characteriser's entry (1, 1)
cl_s1_th22_10 y_s1_th22_10 0 23.4f
cl_s1_th22_01 y_s1_th22_01 0 23.4f
cl_s0_th22_10 y_s0_th22_10 0 23.4f
cl_s0_th22_01 y_s0_th22_01 0 23.4f
cl_s1_th23_100 y_s1_th23_100 0 23.4f
cl_s1_th23_010 y_s1_th23_010 0 23.4f
cl_s1_th23_001 y_s1_th23_001 0 23.4f
cl_s0_th23_100 y_s0_th23_100 0 23.4f
cl_s0_th23_010 y_s0_th23_010 0 23.4f
cl_s0_th23_001 y_s0_th23_001 0 23.4f
cl_s1_th34w2_1000 y_s1_th34w2_1000 0 23.4f
cl_s1_th34w2_0100 y_s1_th34w2_0100 0 23.4f
cl_s1_th34w2_0010 y_s1_th34w2_0010 0 23.4f
cl_s1_th34w2_0001 y_s1_th34w2_0001 0 23.4f
cl_s1_th34w2_0110 y_s1_th34w2_0110 0 23.4f
cl_s1_th34w2_0101 y_s1_th34w2_0101 0 23.4f
cl_s1_th34w2_0011 y_s1_th34w2_0011 0 23.4f
cl_s0_th34w2_1000 y_s0_th34w2_1000 0 23.4f
cl_s0_th34w2_0100 y_s0_th34w2_0100 0 23.4f
cl_s0_th34w2_0010 y_s0_th34w2_0010 0 23.4f
cl_s0_th34w2_0001 y_s0_th34w2_0001 0 23.4f
cl_s0_th34w2_0110 y_s0_th34w2_0110 0 23.4f
cl_s0_th34w2_0101 y_s0_th34w2_0101 0 23.4f
cl_s0_th34w2_0011 y_s0_th34w2_0011 0 23.4f
cl_s1_th22r_10 y_s1_th22r_10 0 23.4f
cl_s1_th22r_01 y_s1_th22r_01 0 23.4f
cl_s0_th22r_10 y_s0_th22r_10 0 23.4f
cl_s0_th22r_01 y_s0_th22r_01 0 23.4f

* Gear integration: with steps of 100 ns against YB's time constant under the keeper (7.8 kOhm x about
* 6 fF, about 50 ps), the trapezoidal rule rings +-100 uV on YB from step to step, 20 times the DC level
* of the hand check above.
.option method=gear
* print step 100 ns (largest internal step 100 ns, as tran takes it from the print step): the drift of a
* node without a keeper takes microseconds (DR12), and the PWL corners are breakpoints.
.tran 100n {t_stop}

.control
set num_threads=1
run
let win = v(win) gt 0.5
let rail = vecmax(v(vdd))
let worst = -1
set worst_name = none
* s1: YB sits on VSS, Y on VDD
set names = ( th22_10 th22_01 th23_100 th23_010 th23_001 )
set names = ( $names th34w2_1000 th34w2_0100 th34w2_0010 th34w2_0001 th34w2_0110 th34w2_0101 th34w2_0011 )
set names = ( $names th22r_10 th22r_01 )
foreach n $names
  let dyb = 100 * vecmax(abs(v(xs1_{$n}.yb)) * win) / rail
  let dy = 100 * vecmax(abs(rail - v(y_s1_{$n})) * win) / rail
  let d = dyb
  if dy > dyb
    let d = dy
  end
  echo "keeper_hold: xs1_{$n} Y 1: YB $&dyb % of VDD from VSS, Y $&dy % of VDD from VDD"
  echo "droop_pct = $&d"
  if d > worst
    let worst = d
    set worst_name = xs1_{$n}
  end
end
* s0: YB sits on VDD, Y on VSS
foreach n $names
  let dyb = 100 * vecmax(abs(rail - v(xs0_{$n}.yb)) * win) / rail
  let dy = 100 * vecmax(abs(v(y_s0_{$n})) * win) / rail
  let d = dyb
  if dy > dyb
    let d = dy
  end
  echo "keeper_hold: xs0_{$n} Y 0: YB $&dyb % of VDD from VDD, Y $&dy % of VDD from VSS"
  echo "droop_pct = $&d"
  if d > worst
    let worst = d
    set worst_name = xs0_{$n}
  end
end
echo "keeper_hold: worst $&worst % of VDD, in $worst_name"
.endc
.end
