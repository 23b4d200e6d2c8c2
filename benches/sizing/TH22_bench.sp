* TH22 sizing bench: point @POINT@, corner @CORNER@ (@MOSLIB@, @TEMP@ C, VDD @VDD@ V).
* Written by clockless_bridge.sizing from benches/sizing/TH22_bench.sp; do not edit the copy in build/.
* Two copies of the gate, Y loaded with 4 fF and with 20 fF. Each input pin is driven by the kit's
* sg13g2_inv_1, itself driven by an ideal PWL source with 100 ps edges; each copy has its own two drivers.
* The gates' supplies vdut4 and vdut20 are apart from the drivers' vdrv, so each gate's energy is its own.
* Levels at the gate's pins (a driver inverts, so each PWL is the complement), edge start times in ns:
*   1 B rises, 3 A rises (A last: Y rises), 5 B falls, 7 A falls (A last: Y falls),
*   9 A rises, 11 B rises (B last: Y rises), 13 A falls, 15 B falls (B last: Y falls); stop 17 ns.
* Delays at 50 % VDD from the pin that switched last to Y; slews of Y at 20-80 % VDD; energy drawn from
* vdut over one cycle, 0.9 ns to 8.9 ns (before B rises to after Y settled low with A last), in fJ.

.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOSLIB@
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @DUT_NETLIST@
.temp @TEMP@

vdrv vdrv 0 @VDD@
vdut4 vdd4 0 @VDD@
vdut20 vdd20 0 @VDD@

* driver inputs: the complement of the pin levels, 100 ps edges
vina ina 0 pwl(0 @VDD@ 3n @VDD@ 3.1n 0 7n 0 7.1n @VDD@ 9n @VDD@ 9.1n 0 13n 0 13.1n @VDD@)
vinb inb 0 pwl(0 @VDD@ 1n @VDD@ 1.1n 0 5n 0 5.1n @VDD@ 11n @VDD@ 11.1n 0 15n 0 15.1n @VDD@)

* copy loaded with 4 fF
xda4 a4 ina vdrv 0 sg13g2_inv_1
xdb4 b4 inb vdrv 0 sg13g2_inv_1
xdut4 a4 b4 y4 vdd4 0 @SUBCKT@
cl4 y4 0 4f

* copy loaded with 20 fF
xda20 a20 ina vdrv 0 sg13g2_inv_1
xdb20 b20 inb vdrv 0 sg13g2_inv_1
xdut20 a20 b20 y20 vdd20 0 @SUBCKT@
cl20 y20 0 20f

@MEASURES@
.control
set num_threads=1
tran @TSTEP@ 17n 0 @TSTEP@
let npts = length(time)
print npts
@WRDATA@
quit
.endc
.end
