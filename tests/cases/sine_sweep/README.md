Run folders for the sine sweep's collector (tests/test_sine_sweep.py), laid out as
`scripts/sine_sweep.py run` leaves them (ROOT/NAME/spec/loop_sine/<run>/run.log and post.log). The logs
are cut down to the lines that the collector reads: tt_bin1 and ss_cold_bin3 finished, tt_bin7 stopped
with 'timestep too small' (with a stray figure that must not be taken); every other run has no folder.
