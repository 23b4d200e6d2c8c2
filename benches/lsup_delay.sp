* lsup_delay: LSUP_DR_1 propagation delay, rise and fall of each rail, 50 % of VDD at A_R to 50 % of VDDH at Y_R
* Architecture section 7 (the shifter's switching rows) and design review DR2: delay of each rail of the
* dual-rail up-shifter at the corner's VDD and at VDDH 3.0 and 3.6 V, -40 C and 125 C (the row's `at`).
* signoff supplies the models, .temp, {vdd}, {vddh} and the cell; this deck defines neither parameter (a
* later .param would override signoff's), so it runs only under `signoff sim`.
*
* Stimulus: straight ramps of 161 ps 0-100 % (96.6 ps 20-80 %, the characteriser's slew index 1) from
* ideal sources, four edges in turn, each rail alone so the pair passes only legal codes:
*   NULL (00) -> A_T rises at 2 ns (DATA1 10) -> falls at 22 ns (NULL) -> A_F rises at 42 ns (DATA0 01)
*   -> falls at 62 ns (NULL); the run ends at 82 ns. 20 ns a phase (lsup_flip holds every edge to 20 ns).
* Load: 23.4 fF on Y_T and on Y_F, the Liberty's table entry (1, 1), where the Verilog delays are taken.
*
* Figure: delay_ns, printed four times (rail T rise, T fall, F rise, F fall; the echo line before each
* names it), in ns, from A_R crossing VDD / 2 to Y_R crossing VDDH / 2 in the same direction.

.param tr={0.0966n / 0.6}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va_t a_t 0 pwl(0 0 2n 0 {2n + tr} {vdd} 22n {vdd} {22n + tr} 0)
va_f a_f 0 pwl(0 0 42n 0 {42n + tr} {vdd} 62n {vdd} {62n + tr} 0)
x1 a_t a_f y_t y_f vdd vddh 0 LSUP_DR_1
cl_t y_t 0 23.4f
cl_f y_f 0 23.4f

* Largest step 10 ps: with none, the run stopped at A_T's fall (22 ns) with 'Timestep too small' (tt,
* 125 C, VDDH 3.0 V, schematic); 10 ps moved the delays by less than 0.1 ps against 5 ps.
.tran 2p 82n 0 10p

.control
set num_threads=1
run
let hin = vecmax(v(vdd)) / 2
let hout = vecmax(v(vddh)) / 2
meas tran m_rise_t trig v(a_t) val=$&hin rise=1 targ v(y_t) val=$&hout rise=1
meas tran m_fall_t trig v(a_t) val=$&hin fall=1 targ v(y_t) val=$&hout fall=1
meas tran m_rise_f trig v(a_f) val=$&hin rise=1 targ v(y_f) val=$&hout rise=1
meas tran m_fall_f trig v(a_f) val=$&hin fall=1 targ v(y_f) val=$&hout fall=1
let d = m_rise_t * 1e9
echo "lsup_delay: rail T, A_T rising to Y_T rising, ns"
echo "delay_ns = $&d"
let d = m_fall_t * 1e9
echo "lsup_delay: rail T, A_T falling to Y_T falling, ns"
echo "delay_ns = $&d"
let d = m_rise_f * 1e9
echo "lsup_delay: rail F, A_F rising to Y_F rising, ns"
echo "delay_ns = $&d"
let d = m_fall_f * 1e9
echo "lsup_delay: rail F, A_F falling to Y_F falling, ns"
echo "delay_ns = $&d"
.endc
.end
