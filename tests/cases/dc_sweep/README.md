Run folders for tests/test_dc_sweep.py, laid out as `scripts/dc_sweep.py run` leaves them
(ROOT/X/spec/loop_dc/<run>/run.log and post.log, ROOT/X.log). The logs are cut down to the lines
that the collector reads, in the form that ngspice 45 and the post script print them:
-0.85 finished (0.231 % FS, no full-scale run), -0.75 stopped with 'timestep too small' (its post
script printed a stray zero that must not be taken), -0.65 finished with a failing figure, -0.55
ended with an ngspice error and no figures, -0.45 has a folder (its .signoff marker) but no run; every other input has no
folder at all.
