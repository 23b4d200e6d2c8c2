Design review: cases of the second review of the plan
=====================================================

Cases that held for the plan, in brief. Each names where it is answered; a case whose part is not built
yet has a row in ``signoff/pending``.

Case 1: stacked or mirrored shifters break the NWell and ThickGateOx spacing
-----------------------------------------------------------------------------

The plan let the 3.3 V NWell of LSUP_DR_1 reach 0.05 um from the top and bottom outline, derived only
from kit rows. A second shifter directly above puts the two 3.3 V NWells 0.10 um apart, against NW.b
0.62 um; two mirrored shifters side by side put their ThickGateOx 0.54 um apart, against TGO.e 0.86 um.
The numbers show it without a simulation. The template now keeps the 3.3 V NWell 0.39 um from the top
and bottom outline (the larger of NW.b / 2 = 0.31 um and the outer VSS tap's 0.15 um plus NW.f 0.24 um)
and ThickGateOx 0.43 um (TGO.e / 2) from every edge; ``spec/template.toml`` holds both as checks, and
``tests/test_template.py`` shows the plan's values fail them. DRC of shifters stacked and side by side in
both flips waits for LSUP_DR_1 (``review:case1_shifter_stack``).

Case 2: raising ISO during traffic makes the receiver take the same DATA twice
-------------------------------------------------------------------------------

If ISO rises after the receiver has taken DATA and lowered KI, but before the NULL wavefront reaches the
output register, the receiver sees ISO's NULL, raises KI, and the register's TH22R gates then keep the old
DATA (data still high, KI high). When ISO falls the same DATA arrives again as a new token. The cells'
truth tables are right; the fault is in when ISO may change. The rule now stands in ISO_NULL_1's entry of
``spec/cells.md``: ISO rises only while every clamped pair is NULL and KI is held at 0, and may fall at
any time. A stop-and-restart case with a token count in the handshake bench waits for ncl_fa1
(``review:case2_iso_stop``).

Case 3: the flow may buffer the 3.3 V outputs with 1.2 V cells
---------------------------------------------------------------

OpenROAD-flow-scripts buffers ports and repairs slew and load with the platform's buffers, all of them
sg13g2 cells on VDD. One placed after a shifter puts 3.3 V on thin-oxide gates and drives the port to
1.2 V, and DRC, LVS and the Icarus bench would not see it. The rule now stands in ncl_fa1's entry of
``spec/cells.md``: port buffering off, dont_touch on every shifter output net, and a check of the routed
netlist that each 3.3 V net joins only a shifter output and its port. Both wait for ncl_fa1
(``review:case3_hv_buffers``).
