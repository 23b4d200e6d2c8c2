* LSUP_DR_1 sizing bench: point @POINT@, corner @CORNER@ (@MOSLIB@, @TEMP@ C, VDD @VDD@ V, VDDH @VDDH@ V).
* Written by benches/sizing/lsup_sweep.py from benches/sizing/LSUP_DR_1_sweep.sp; do not edit the copy in build/.
* One rail of LSUP_DR_1 (the two rails are identical), Y loaded with @CLOAD@. A is an ideal ramp at the
* level of VDD (a B-source VDD x unit), 0-100 % in @TRAMP@ (20-80 % 96.6 ps), so that the 1.2 V
* inverter's VDD and the input level move together.
* 1) delay and flip at the corner's VDD: the latch starts at x = VDDH, xb = 0 (.ic); A rises at 1 ns,
*    falls at 21 ns, stop 41 ns; delays 50 % VDD at A to 50 % VDDH at Y; Y read at 0.9, 21 and 41 ns
*    (flipped both ways within 20 ns: below, above, below VDDH / 2).
* 2) static: operating point with A = 0 and A = 1; current drawn from VDDH and from VDD.
* 3) flip margin (cold corners only): run 1) again with VDD stepped down 10 mV a run below 1.08 V; the
*    loop stops at the first level where Y did not flip both ways.
* Output: lines 'RESULT key value' read by benches/sizing/lsup_sweep.py.

.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOSLIB@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib @MOSLIB@
.temp @TEMP@

.subckt LSUP_RAIL A Y VDD VDDH VSS
XMNI ab A VSS VSS sg13_lv_nmos w=@WNI@ l=0.13u ng=1 m=1
XMPI ab A VDD VDD sg13_lv_pmos w=@WPI@ l=0.13u ng=1 m=1
XMND x A VSS VSS sg13_hv_nmos w=@WD@ l=@LD@ ng=@NGD@ m=1
XMNDB xb ab VSS VSS sg13_hv_nmos w=@WD@ l=@LD@ ng=@NGD@ m=1
XMPL x xb VDDH VDDH sg13_hv_pmos w=@WP@ l=@LP@ ng=1 m=1
XMPLB xb x VDDH VDDH sg13_hv_pmos w=@WP@ l=@LP@ ng=1 m=1
XMNO Y x VSS VSS sg13_hv_nmos w=@WNO@ l=0.45u ng=@NGNO@ m=1
XMPO Y x VDDH VDDH sg13_hv_pmos w=@WPO@ l=0.4u ng=@NGPO@ m=1
.ends LSUP_RAIL

vvdd vdd 0 dc @VDD@
vvddh vddh 0 dc @VDDH@
vu u 0 dc 0 pwl(0 0 1n 0 @T1@ 1 21n 1 @T2@ 0)
.ic v(xr.x)=@VDDH@ v(xr.xb)=0
bin a 0 v = v(vdd) * v(u)
xr a y vdd vddh 0 LSUP_RAIL
cl y 0 @CLOAD@

.control
set num_threads=1
set noaskquit
save v(a) v(y) v(vdd) vvdd#branch vvddh#branch
* 1) delay and flip at the corner's VDD
tran @TSTEP@ 41n 0 @TSTEP@
meas tran drise trig v(a) val=@VDD2@ rise=1 targ v(y) val=@VDDH2@ rise=1
meas tran dfall trig v(a) val=@VDD2@ fall=1 targ v(y) val=@VDDH2@ fall=1
meas tran y0 find v(y) at=0.9n
meas tran y1 find v(y) at=21n
meas tran y2 find v(y) at=41n
let np = length(time)
echo "RESULT points $&np"
echo "RESULT drise $&drise"
echo "RESULT dfall $&dfall"
echo "RESULT flip_@VDD@ $&y0 $&y1 $&y2"
* 2) static
op
let ih0 = -vvddh#branch
let il0 = -vvdd#branch
echo "RESULT ih_a0 $&ih0"
echo "RESULT il_a0 $&il0"
alter vu dc = 1
op
let ih1 = -vvddh#branch
let il1 = -vvdd#branch
echo "RESULT ih_a1 $&ih1"
echo "RESULT il_a1 $&il1"
alter vu dc = 0
@FLIP@
echo "RESULT end 1"
quit
.endc
.end
