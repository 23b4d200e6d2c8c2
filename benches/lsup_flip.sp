* lsup_flip: LSUP_DR_1, how far below the corner's VDD each rail's latch still flips both ways within 20 ns
* Design review DR2 and architecture section 3: the latch is hardest to flip cold (the sg13_hv_nmos
* threshold rises as it cools, the PMOS loads grow stronger); the row runs at the corner's VDD with
* VDDH 3.0 and 3.6 V, at -40 C and 125 C (its `at`), so CI meets 1.08 V with 3.6 V at -40 C at ss.
* signoff supplies the models, .temp, {vdd}, {vddh} and the cell; {vin} starts at {vdd}.
*
* Stimulus: the input level vin is both the inputs' high level and the cell's VDD (the driving 1.2 V logic
* droops with the cell). Straight ramps of 161 ps 0-100 % (96.6 ps 20-80 %); eight edges 25 ns apart,
* each rail alone (legal codes only): A_T rises at 5 ns, falls at 30; A_F rises at 55, falls at 80; the
* same again from 105 ns; the run ends at 205 ns. Load 23.4 fF on each output (the Liberty's entry (1, 1)).
* Pass of a rail at a level: from 20 ns after each of its edges until its next edge (or the end), Y_R
* stays within 10 % of VDDH of the value its input sets (1 after a rise, 0 after a fall), checked from
* 20 ns after the rail's first edge on (the first rise may find the state already set by the operating
* point; the fall and the second rise that follow are then real flips from a checked state). The other
* rail's edges fall inside these windows, so a rail that glitches from its neighbour fails too.
*
* Search (a trim search: alterparam and reset): vin = {vdd}, then 10 mV lower a run, until both rails have
* failed once or vin reaches 0.30 V. A rail's lowest level is the last one it passed before its first
* failure. If a rail fails at {vdd}, vin rises 10 mV a run up to {vdd} + 0.30 V instead.
*
* Figure: flip_margin_mv = 1000 * ({vdd} - lowest passing vin), in mV, printed twice (rail T, then rail F;
* the echo line before each names the rail and the level). Negative when the rail needs more than {vdd}
* to flip; -1000 when no level up to {vdd} + 0.30 V passes (the echo line says so). At the 0.30 V floor
* the figure is a lower bound and the echo line says so.
*
* Step check: the largest step of 50 ps below does not move the level. At ss, -40 C, VDDH 3.6 V on the
* schematic (CDL md5 1e0c884a), this deck gives 0.90 V (flip_margin_mv = 180) in `signoff sim -j 2
* build/try/try_lsup_bench.toml lsup_flip --schematic --out build/lsup_bench/flip_sch` on the tree of
* 1803ce7 with uncommitted changes (this deck and the cell not yet committed); the same run.sp with a
* largest step of 10 ps, one run at each of the levels 0.91 0.90 0.89 0.88 V (decks not in the
* repository): 0.91 and 0.90 V flip (worst error 1e-11 of VDDH), 0.89 and 0.88 V do not (error 1.0: the
* latch never flips).

.param vin={vdd}

vvdd vdd 0 {vin}
vvddh vddh 0 {vddh}
.param tr={0.0966n / 0.6}
va_t a_t 0 pwl(0 0 5n 0 {5n + tr} {vin} 30n {vin} {30n + tr} 0 105n 0 {105n + tr} {vin} 130n {vin} {130n + tr} 0)
va_f a_f 0 pwl(0 0 55n 0 {55n + tr} {vin} 80n {vin} {80n + tr} 0 155n 0 {155n + tr} {vin} 180n {vin} {180n + tr} 0)
x1 a_t a_f y_t y_f vdd vddh 0 LSUP_DR_1
cl_t y_t 0 23.4f
cl_f y_f 0 23.4f
* windows where Y_R is held to its value (w_R = 1), and that value (e_R, switched at the input's edge)
vw_t w_t 0 pwl(0 0 25n 0 25.001n 1 29.999n 1 30n 0 50n 0 50.001n 1 104.999n 1 105n 0 125n 0 125.001n 1 129.999n 1 130n 0 150n 0 150.001n 1 205n 1)
ve_t e_t 0 pwl(0 0 5n 0 5.001n 1 30n 1 30.001n 0 105n 0 105.001n 1 130n 1 130.001n 0)
vw_f w_f 0 pwl(0 0 75n 0 75.001n 1 79.999n 1 80n 0 100n 0 100.001n 1 154.999n 1 155n 0 175n 0 175.001n 1 179.999n 1 180n 0 200n 0 200.001n 1 205n 1)
ve_f e_f 0 pwl(0 0 55n 0 55.001n 1 80n 1 80.001n 0 155n 0 155.001n 1 180n 1 180.001n 0)

.save v(y_t) v(y_f) v(w_t) v(w_f) v(e_t) v(e_f) v(vdd) v(vddh)
* Largest step 50 ps: the figure reads levels 20 ns after an edge, not times (lsup_delay keeps 10 ps); with
* no largest step, ngspice takes the print step as the largest and stopped with 'Timestep too small' at
* an input's fall (lsup_delay's header).
.tran 10p 205n 0 50p

.control
set num_threads=1
run
let top = vecmax(v(vdd))
let vh = vecmax(v(vddh))
let err_t = vecmax(v(w_t) * abs(v(y_t) / vh - v(e_t)))
let err_f = vecmax(v(w_f) * abs(v(y_f) / vh - v(e_f)))
echo "lsup_flip: vin $&top V, VDDH $&vh V: worst error rail T $&err_t, rail F $&err_f of VDDH"
set top = "$&top"
let ok_t = err_t lt 0.1
let ok_f = err_f lt 0.1
set pass_t = "$&ok_t"
set pass_f = "$&ok_f"
* down from {vdd} while a rail still passes; if one fails at {vdd}, up for that one only
set low_t = -1
set low_f = -1
set step = -0.01
set alive_t = $pass_t
set alive_f = $pass_f
if $pass_t = 1
  set low_t = $top
end
if $pass_f = 1
  set low_f = $top
end
let both = ok_t * ok_f
if both < 0.5
  set step = 0.01
  let up_t = 1 - ok_t
  let up_f = 1 - ok_f
  set alive_t = "$&up_t"
  set alive_f = "$&up_f"
end
set lvs = $top
destroy all
* at most 90 runs: 10 mV steps over the 0.30 V floor to {vdd} (at most 1.20 V) or 0.30 V upward
repeat 90
  let lv = $lvs + $step
  set lvs = "$&lv"
  alterparam vin = $lvs
  reset
  run
  let vh = vecmax(v(vddh))
  let err_t = vecmax(v(w_t) * abs(v(y_t) / vh - v(e_t)))
  let err_f = vecmax(v(w_f) * abs(v(y_f) / vh - v(e_f)))
  echo "lsup_flip: vin $lvs V: worst error rail T $&err_t, rail F $&err_f of VDDH"
  let ok_t = err_t lt 0.1
  let ok_f = err_f lt 0.1
  set pass_t = "$&ok_t"
  set pass_f = "$&ok_f"
  destroy all
  if $alive_t = 1
    if $step = -0.01
      if $pass_t = 1
        set low_t = $lvs
      else
        set alive_t = 0
      end
    else
      if $pass_t = 1
        set low_t = $lvs
        set alive_t = 0
      end
    end
  end
  if $alive_f = 1
    if $step = -0.01
      if $pass_f = 1
        set low_f = $lvs
      else
        set alive_f = 0
      end
    else
      if $pass_f = 1
        set low_f = $lvs
        set alive_f = 0
      end
    end
  end
  if $alive_t = 0
    if $alive_f = 0
      break
    end
  end
  if $step = -0.01
    if $lvs < 0.305
      echo "lsup_flip: the floor 0.30 V reached; a figure at it is a lower bound"
      break
    end
  else
    let over = $lvs - $top
    if over > 0.295
      break
    end
  end
end
* the figures, rail T then rail F
if $low_t < 0
  echo "lsup_flip: rail T flipped at no level from VDD $top V to $lvs V"
  echo "flip_margin_mv = -1000"
else
  let m = 1000 * ($top - $low_t)
  echo "lsup_flip: rail T lowest level that flips both ways within 20 ns $low_t V, VDD $top V"
  echo "flip_margin_mv = $&m"
end
if $low_f < 0
  echo "lsup_flip: rail F flipped at no level from VDD $top V to $lvs V"
  echo "flip_margin_mv = -1000"
else
  let m = 1000 * ($top - $low_f)
  echo "lsup_flip: rail F lowest level that flips both ways within 20 ns $low_f V, VDD $top V"
  echo "flip_margin_mv = $&m"
end
.endc
.end
