* lsup_static_current: LSUP_DR_1 static current from VDDH and from VDD in each input state 00 01 10 11
* Architecture section 1 (release 2: static current per cell) and section 7; the goal is 1 nA a rail at
* 27 C. At the corner's VDD with VDDH 3.0 and 3.6 V, at -40 C and 125 C (the row's `at`); signoff supplies
* the models, .temp, {vdd}, {vddh} and the cell.
*
* Method: four instances, one a state (A_T A_F = 00, 01, 10, 11; 11 is illegal in use, measured for the
* table), each with its own VDD and VDDH sources at {vdd} and {vddh} and its inputs tied to 0 V or to its
* VDD; one DC operating point. The inputs at full levels force each latch (its pull-down overdrives the
* cross-coupled loads), so the point is the held state; the deck checks each output against its input.
* Load: none (a capacitor draws no DC current).
*
* Figure: static_na, the current that a supply delivers, in nA, printed eight times (VDDH then VDD, for
* 00 01 10 11; the echo line before each names it). The supplies are shared by both rails, so a rail's
* part cannot be split from them: the echo line gives half of the 00 and 11 totals as the rail's current in
* state 0 and 1 (the rails are the same circuit), and the input pins' DC currents, which are per rail.
* A state whose outputs do not follow the inputs prints static_na = 1e9 and says so.
*
* Second simulation: each of rail T's eight devices alone (the CDL's sizes), its four terminals held by
* sources at the ideal node levels of the held state (input 0: ab_t = VDD, x_t = VDDH, xb_t = Y_T = 0;
* input 1: ab_t = x_t = 0, xb_t = Y_T = VDDH), one DC operating point; a supply's current is the sum of
* what the sources at its nodes deliver (deck written by a script in build/lsup_bench/second_static, not in
* the repository), at tt, 125 C, VDD 1.2 V, VDDH 3.0 V, with the models and header of the run below:
*   input 0: VDDH 0.25841 nA (MND_T off at Vds = VDDH 0.137, MPO_T 0.063 with its well 0.010, MPLB_T
*            0.047), VDD 1.121 nA (MNI_T off 1.093);  input 1: VDDH 0.23431 nA (MNDB_T 0.137, MNO_T 0.048,
*            MPL_T 0.047), VDD 2.894 nA (MPI_T off 2.758, its well 0.136).
* This deck, same point, half of the 00 and 11 totals: input 0 VDDH 0.25841 nA, VDD 1.12099 nA; input 1
* VDDH 0.23432 nA, VDD 2.89411 nA; states 01 and 10: VDDH 0.49273 nA = 0.25841 + 0.23431, VDD 4.0151 nA =
* 1.121 + 2.894. Runs: `signoff sim -j 2 build/try/try_lsup_bench.toml lsup_delay lsup_dcd
* lsup_static_current supply_off device_voltage --schematic --out build/lsup_bench/sch` on the tree of
* 1803ce7 with uncommitted changes (CDL md5 1e0c884a); the single devices by `ngspice -b` of that deck.

vvdd_00 vdd_00 0 {vdd}
vvddh_00 vddh_00 0 {vddh}
vat_00 at_00 0 0
vaf_00 af_00 0 0
x00 at_00 af_00 yt_00 yf_00 vdd_00 vddh_00 0 LSUP_DR_1

vvdd_01 vdd_01 0 {vdd}
vvddh_01 vddh_01 0 {vddh}
vat_01 at_01 0 0
vaf_01 af_01 0 {vdd}
x01 at_01 af_01 yt_01 yf_01 vdd_01 vddh_01 0 LSUP_DR_1

vvdd_10 vdd_10 0 {vdd}
vvddh_10 vddh_10 0 {vddh}
vat_10 at_10 0 {vdd}
vaf_10 af_10 0 0
x10 at_10 af_10 yt_10 yf_10 vdd_10 vddh_10 0 LSUP_DR_1

vvdd_11 vdd_11 0 {vdd}
vvddh_11 vddh_11 0 {vddh}
vat_11 at_11 0 {vdd}
vaf_11 af_11 0 {vdd}
x11 at_11 af_11 yt_11 yf_11 vdd_11 vddh_11 0 LSUP_DR_1

.control
set num_threads=1
op
let vh = v(vddh_00)
let half_vh = vh / 2
foreach s 00 01 10 11
  let ih = -1e9 * i(vvddh_{$s})
  let il = -1e9 * i(vvdd_{$s})
  let iat = -1e9 * i(vat_{$s})
  let iaf = -1e9 * i(vaf_{$s})
  let yt = v(yt_{$s})
  let yf = v(yf_{$s})
  let at = v(at_{$s}) gt 0.5 * v(vdd_{$s})
  let af = v(af_{$s}) gt 0.5 * v(vdd_{$s})
  let ok = ((yt gt half_vh) eq at) * ((yf gt half_vh) eq af)
  echo "lsup_static_current: state {$s}: Y_T $&yt V, Y_F $&yf V; input pins A_T $&iat nA, A_F $&iaf nA"
  if ok > 0.5
    echo "lsup_static_current: state {$s}, from VDDH (both rails), nA"
    echo "static_na = $&ih"
    echo "lsup_static_current: state {$s}, from VDD (both rails), nA"
    echo "static_na = $&il"
  else
    echo "lsup_static_current: state {$s}: the outputs do not follow the inputs"
    echo "static_na = 1e9"
    echo "static_na = 1e9"
  end
end
let r0h = -0.5e9 * i(vvddh_00)
let r1h = -0.5e9 * i(vvddh_11)
let r0l = -0.5e9 * i(vvdd_00)
let r1l = -0.5e9 * i(vvdd_11)
echo "lsup_static_current: a rail (half of 00 and of 11): input 0: VDDH $&r0h nA, VDD $&r0l nA; input 1: VDDH $&r1h nA, VDD $&r1l nA"
.endc
.end
