* supply_off: LSUP_DR_1 outputs while VDD is off and VDDH is up, then after VDD ramps up (stretch row)
* Architecture section 2 and design review DR1: with VDD off the shifter's pull-downs see no drive, so
* each rail's latch keeps a state of its own and the pair may read 11; the outputs are undefined while
* VDD is off (the datasheet says so; LSUPI_DR_1 of release 2 closes the case). This deck measures it.
* The row runs at VDD {vdd} = 1.08 V and VDDH {vddh} = 3.6 V (its `at`) at -40 C and 125 C; signoff
* supplies the models, .temp, {vdd}, {vddh} and the cell.
*
* Two instances, one transient of 8 us, every input following its own VDD (the driving 1.2 V logic is
* off with it) and held at NULL (00) whenever VDD is off or rising:
*   xu, power-up with VDDH first: all at 0 V at 0 s; VDDH ramps 0 -> {vddh} from 0.1 to 1.1 us with VDD
*       at 0 V; VDD ramps 0 -> {vdd} from 4 to 5 us; inputs at 0 V throughout.
*   xd, VDD lost while DATA1 (10) is held: VDD and VDDH up from 0 s, A_T at VDD; VDD (and A_T with it)
*       ramps to 0 V from 1.1 to 2.1 us; VDD ramps up again from 4 to 5 us with both inputs at 0 V (NULL).
* Read at 3.9 us (VDD off for at least 1.8 us) and at 8 us (3 us after VDD is up). Load 23.4 fF a output.
*
* Figures, each printed for xu then xd (the echo line before names the instance):
*   off_yt_v, off_yf_v  Y_T and Y_F with VDD off, V
*   off_pair_11         1 when both read above VDDH / 2 with VDD off (the pair reads 11), else 0
*   off_mid_rail        1 when either output sits between 10 % and 90 % of VDDH with VDD off (a level
*                       that a 3.3 V input reads as neither 0 nor 1, and that draws its crowbar current)
*   on_yt_v, on_yf_v    Y_T and Y_F 3 us after VDD is up with the inputs at NULL (00 expected), V
* The row supply_off judges off_pair_11 against 0 as a stretch row (printed, gates nothing).

vvddh vddh 0 pwl(0 0 0.1u 0 1.1u {vddh})
vvdd_u vdd_u 0 pwl(0 0 4u 0 5u {vdd})
xu 0 0 yu_t yu_f vdd_u vddh 0 LSUP_DR_1
cl_ut yu_t 0 23.4f
cl_uf yu_f 0 23.4f

vvddh_d vddh_d 0 {vddh}
vvdd_d vdd_d 0 pwl(0 {vdd} 1.1u {vdd} 2.1u 0 4u 0 5u {vdd})
vat_d at_d 0 pwl(0 {vdd} 1.1u {vdd} 2.1u 0)
xd at_d 0 yd_t yd_f vdd_d vddh_d 0 LSUP_DR_1
cl_dt yd_t 0 23.4f
cl_df yd_f 0 23.4f

.tran 1n 8u 0 5n

.control
set num_threads=1
run
let vh = vecmax(v(vddh))
foreach i u d
  meas tran m_off_t find v(y{$i}_t) at=3.9u
  meas tran m_off_f find v(y{$i}_f) at=3.9u
  meas tran m_on_t find v(y{$i}_t) at=8u
  meas tran m_on_f find v(y{$i}_f) at=8u
  let p11 = (m_off_t gt vh / 2) * (m_off_f gt vh / 2)
  let mid_t = (m_off_t gt 0.1 * vh) * (m_off_t lt 0.9 * vh)
  let mid_f = (m_off_f gt 0.1 * vh) * (m_off_f lt 0.9 * vh)
  let mid = (mid_t + mid_f) gt 0.5
  echo "supply_off: instance x{$i} (u: VDDH up first; d: VDD lost while 10 was held), VDDH $&vh V"
  echo "off_yt_v = $&m_off_t"
  echo "off_yf_v = $&m_off_f"
  echo "off_pair_11 = $&p11"
  echo "off_mid_rail = $&mid"
  echo "on_yt_v = $&m_on_t"
  echo "on_yf_v = $&m_on_f"
end
.endc
.end
