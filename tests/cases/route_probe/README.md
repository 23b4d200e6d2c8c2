# Cases of tests/test_route_probe.py

Cut from two runs of benches/route_probe/route_probe.tcl on TH22_1 at commit 8f560f0 (OpenROAD 26Q2,
tracks platform):

- the passing run `python3 benches/route_probe/route_probe.py --tracks platform --out build/route_probe_tests TH22_1`
  (detailed_route -droute_end_iter 64);
- the same Tcl run by openroad with RP_END_ITER=0 (detailed_route -droute_end_iter 0: the 0th iteration
  only, which leaves 1 Metal Spacing violation on Metal2).

Files:

- summary.txt: summary.txt of the passing run, whole.
- drt.rpt: detailed_route's -output_drc report of the passing run (0 violations: empty).
- log.txt: the passing run's stdout from `[INFO DRT-0194] Start detail routing.` to the end: two DRT-0199
  counts (1, then 0) and the final summary after DRT-0198.
- drt_1.rpt: the -output_drc report of the RP_END_ITER=0 run (1 violation).
- log_1.txt: that run's stdout from `[INFO DRT-0194] Start detail routing.` to the end (one DRT-0199 count, 1).

The failing cases are one-line changes of these, made in the test (`edit`, which asserts the changed text
occurs once).
