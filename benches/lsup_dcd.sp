* lsup_dcd: LSUP_DR_1 duty-cycle distortion of each rail, a 50 % square wave of 100 MHz at its input
* Architecture section 7 (the shifter's switching rows) and design review DR2: the output high time
* against the input high time, at the corner's VDD with VDDH 3.0 and 3.6 V, at -40 C and 125 C (the row's
* `at`). signoff supplies the models, .temp, {vdd}, {vddh} and the cell.
*
* Stimulus: per rail one instance, its input a square wave of period 10 ns (100 MHz, {f_dcd}), high
* 5 ns at VDD / 2, straight edges of 161 ps 0-100 % (96.6 ps 20-80 %), first rise at 2 ns; the other
* rail's input held at 0 V, so each pair alternates DATA and NULL (10 00 ..., 01 00 ...), legal codes
* only. Load 23.4 fF on every output (the Liberty's entry (1, 1)). Six periods; the figures read the
* fourth (settled: the first period starts from the operating point).
*
* Figures, each printed twice (rail T, then rail F; the echo line before each names it):
*   dcd_ps  = output high time (Y_R above VDDH / 2) minus input high time (A_R above VDD / 2), in ps,
*             signed; it equals the fall delay minus the rise delay of that period.
*   dcd_pct = 100 * |dcd_ps| / period, in % of the period: the judged figure.
*
* Second simulation: dcd_ps against fall delay minus rise delay from the deck lsup_delay (a single edge
* each way from ideal PWL sources, one instance for both rails) at the same point, on the schematic of
* LSUP_DR_1 (CDL md5 1e0c884a, sizes of the sweep point d3.6x4_p0.30l0.40_o1.00_1.20), both from
* `signoff sim -j 2 build/try/try_lsup_bench.toml lsup_delay lsup_dcd lsup_static_current supply_off
* device_voltage --schematic --out build/lsup_bench/sch` on the tree of 1803ce7 with uncommitted changes
* (this deck and the cell not yet committed). ss, 125 C, VDDH 3.0 V: 776.74 - 597.87 = 178.87 ps, this deck
* 178.87 ps; tt, -40 C, VDDH 3.6 V: 399.97 - 285.81 = 114.16 ps, this deck 114.16 ps; the other six
* points agree within 0.01 ps, all positive (fall slower than rise), so a swapped edge shows as a change
* of sign and a factor of 2 as 2x. On the extracted cell (GDS md5 16ca91ef, parasitics rc), the same two
* decks by `signoff sim -j 2 build/try/try_lsup_bench.toml lsup_delay lsup_dcd lsup_static_current
* supply_off device_voltage lsup_flip --out build/lsup_bench/ext2`, same tree: ss, 125 C, VDDH 3.0 V, rail
* T 993.088 - 709.133 = 283.955 ps, this deck 283.954 ps; rail F 282.908 and 282.907 ps; all 16 within 0.01 ps.

.param f_dcd=100e6
.param per={1 / f_dcd}
.param tr={0.0966n / 0.6}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pulse(0 {vdd} 2n {tr} {tr} {per / 2 - tr} {per})
xt a 0 yt_t yt_f vdd vddh 0 LSUP_DR_1
xf 0 a yf_t yf_f vdd vddh 0 LSUP_DR_1
cl_tt yt_t 0 23.4f
cl_tf yt_f 0 23.4f
cl_ft yf_t 0 23.4f
cl_ff yf_f 0 23.4f

* Largest step 10 ps, as lsup_delay.
.tran 2p {2n + 6 * per} 0 10p

.control
set num_threads=1
run
let hin = vecmax(v(vdd)) / 2
let hout = vecmax(v(vddh)) / 2
meas tran m_per trig v(a) val=$&hin rise=4 targ v(a) val=$&hin rise=5
meas tran m_in trig v(a) val=$&hin rise=4 targ v(a) val=$&hin fall=4
meas tran m_out_t trig v(yt_t) val=$&hout rise=4 targ v(yt_t) val=$&hout fall=4
meas tran m_out_f trig v(yf_f) val=$&hout rise=4 targ v(yf_f) val=$&hout fall=4
let d = (m_out_t - m_in) * 1e12
let p = 100 * abs(m_out_t - m_in) / m_per
echo "lsup_dcd: rail T, period $&m_per s, input high $&m_in s, Y_T high $&m_out_t s"
echo "dcd_ps = $&d"
echo "dcd_pct = $&p"
let d = (m_out_f - m_in) * 1e12
let p = 100 * abs(m_out_f - m_in) / m_per
echo "lsup_dcd: rail F, period $&m_per s, input high $&m_in s, Y_F high $&m_out_f s"
echo "dcd_ps = $&d"
echo "dcd_pct = $&p"
.endc
.end
