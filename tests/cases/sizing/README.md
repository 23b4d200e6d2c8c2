# Cases of tests/test_sizing.py

- ref18_tt.out: ngspice-45's output of the reference deck (build/sizing/ref18_tt) at tt, as written by
  `python -m clockless_bridge.sizing`; it parses.
- cut_line.out: the same with the line of d_fa_4 cut in half.
- missing_one.out: the same without the line of s_fb_20.
- failed_trig.out: d_rb_20 failed, as ngspice-45 prints a trig/targ measurement that finds no crossing.
- failed_param.out: e_20 failed, as ngspice-45 prints a param measurement it cannot evaluate.
- bad_value.out: q_4 with a value that is no number (-2.67663e-1x).
- rc_step.sp: an ideal step into R = 10 kOhm and C = 10 fF, measured by the bench's .meas statements.
