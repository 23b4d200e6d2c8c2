# Review table

Each finding of the design review of the architecture (round one), each case of the second review, and
each weakness found since, with the test or run that answers it and its state. "pending" names the row of
signoff/pending that holds it.

| id | finding | answered by | state |
|---|---|---|---|
| DR1 | isolation sits on the side that loses power | ISO_NULL_1's entry in spec/cells.md states it; bench supply_off | pending: release1:spec:supply_off, release1:cell:ISO_NULL_1 |
| DR2 | shifter sized at its easy corner | shifter spec rows at temp -40 and 125 C, vddh 3.0 and 3.6 V | pending: release1:spec:lsup_flip, lsup_delay, lsup_dcd |
| DR3 | nothing checks voltages across devices | own device-voltage check and its fault | pending: release1:device_voltage, release1:fault:thin_pmos_vddh |
| DR4 | the hysteresis stream tests races | hysteresis streams, falling inputs first | pending: release1:hysteresis |
| DR5 | double-height template leaves no place for the 3.3 V well | spec/template.toml section double and its checks (tests/test_template.py); DRC and abutment of LSUP_DR_1 | template: answered; cell: pending release1:cell:LSUP_DR_1 |
| DR6 | CI cannot meet 60 minutes on 2 cores | .ci/run prints each stage's count and minutes | answered for the stages built so far: .ci/run on a clean clone of the TH22_1 issue's last commit took 1.5 min on 8 cores and 2.0 min under `taskset -c 0,1` (install 0.5 and 0.5, test 0.0 and 0.0, views 0.6 and 0.6, signoff run 0.3 and 0.7 min); the 2-core budget of characterisation is measured with it |
| DR7 | characterisation grid unbounded, threads oversubscribed | characteriser tests and stage counts | pending: clockless_bridge:liberty, clockless_bridge:arcs |
| DR8 | hold-only windows seen from one start state | hysteresis report coverage | pending: release1:hysteresis |
| DR9 | fault entries re-run whole checks | `make layout CELLS=...` remakes one cell; each fault names one CHECK:ITEM | build target answered; faults pending: release1:fault:* |
| DR10 | saved stream waveforms fill the disk | stream size printed by the hysteresis run | pending: release1:hysteresis |
| DR11 | `rebuilt` compares a view with itself | generators write only under build/ (build/gds, build/lef); `make views` copies; [[rebuilt]] cells/*/*.lef against build/lef/*.lef | answered for LEF; Liberty and Verilog pairs come with them |
| DR12 | keeper_hold cannot tell a keeper from none | keeper_hold row at 100 us and the hold_removed fault | pending: release1:spec:keeper_hold, release1:fault:hold_removed |
| case 1 | stacked or mirrored shifters break NW.b and TGO.e | template checks; the plan's numbers fail them in tests/test_template.py | template: answered; DRC pending review:case1_shifter_stack |
| case 2 | ISO raised during traffic repeats a token | rule in spec/cells.md; stop-and-restart case of the handshake bench | pending: review:case2_iso_stop |
| case 3 | the flow may buffer 3.3 V outputs with 1.2 V cells | rule in spec/cells.md; routed-netlist check | pending: review:case3_hv_buffers |
| W1 | the first template put the NMOS band at y = 0.40 um and the PMOS band to 3.38 um, closer than pSD.j and pSD.i (0.30 um) allow; the kit's deck found it on TH22_1 | spec/template.toml checks on pSD.i and pSD.j; tests/test_template.py cases 5 nm past them | answered |
| W2 | two contacts in a node 0.65 um wide are 0.11 um apart (Cnt.b 0.18 um); found by the kit's deck | TH22_1 uses one contact column in such nodes; signoff drc | answered |
| W3 | the first LEF carried no antenna gate or diffusion areas, which the flow's repair_antennas reads | the LEF writer gives ANTENNAGATEAREA of inputs and ANTENNADIFFAREA of outputs from the GDS; tests/test_lef.py compares TH22_1's with a hand calculation from its devices (0.5616 and 0.6324 um2) | answered |
