# CI ran 88 minutes against its 80

Seen: the CI verification of commit c881266 (2026-12-21, `.ci/run` on a clean clone, `signoff run
-j 8`) took 88 minutes. The loop runs read 6.7-7.9 s a cycle against 4.8-5.7 s in the CI of commit
1a432cc, comp_offset's 30 samples took 1.0-2.7 minutes each against 0.2, and overload and
power_up, the two long project runs, started 70 minutes in and ended at 87.

Cause, in three parts:

- The loop runs: two sarq runs outside CI shared the 8 cores through its first 47 minutes. The
  design itself costs little more. loop_dc at tt, 0 FS, cut to 2.0 us, run by hand side by side
  with the same deck of commit 1a432cc (schematic, 2026-12-21, no other run on the machine but
  six short ones): 427.3 s, 127,401 Newton iterations, 44,311 points, against 408.5 s, 123,477
  iterations, 44,344 points (4.6 % longer, 3.2 % more iterations; the xor2 ready's twelve MOSFETs
  and the re-centred loop). ngspice's accounting (`rusage all`, the same deck to 0.3 us) puts 89 %
  of the transient in device loading (2.3 ms an iteration for about 780 PSP MOSFETs), so the cost
  follows the device count and the iterations, not the matrix.
- comp_offset: the comparator on the cdac (doc/failures/cdac-ideal-caps.md) made each of its 31
  ramp cycles a full cdac sequence: 10,395 points and 38,893 iterations a sample, 85 s alone.
- The order: signoff starts a configuration's own rows after every run of the locked rows, in the
  order of its rows. comp_offset's samples are locked rows and ran on the two or three cores that
  the loop runs left free, so the project rows started late, and rdac_step and top_settle stood
  ahead of overload and power_up.

Tried and not kept: comp_offset at reltol 1e-3 in place of the project's 1e-4 (the same 31-cycle
ramp, samples 1-15 of the CI run): 2.4 times fewer iterations, but 5 of the 15 samples moved by one
1 mV step (all but one upward), so the locked row would read a tolerance effect.

Fix:

- comp_offset finds the trip point by binary search: six cycles with steps of 8, 4, 2, 1, 0.5 and
  0.25 mV around the design step, then two check cycles at the estimate +1 mV and -1 mV, which must
  decide 1 and 0. Eight cycles of 7.5 ns in place of 31 of 6.5 ns; the estimate lies within 0.25 mV
  of the trip point (the ramp's was within 0.5 mV). The steps are charges integrated on an ideal
  capacitor in windows where OUTP is held, and offset_mv is read from that capacitor, so a step's
  own integration error does not enter it. `signoff sim` of the 30 samples at tt, 1.08 V (the
  comparator with its buffered ready, 2026-12-21): every check held, sigma 3.82 mV, against
  3.84 mV from the ramp in the CI of commit c881266 (the comparator before its ready buffer);
  the largest difference of a sample was 0.67 mV, inside the 0.75 mV that the two methods'
  roundings allow together, and the mean moved by 0.03 mV.
- overload and power_up stand first among the project's rows in `signoff/ctdsm.toml`.
- power_up stops 82 cycles after the release in place of 100: its figures read cycles 1-80.

Result: the CI verification of commit e2ef7ca (2026-12-21, `.ci/run` on a clean clone, nothing
else on the machine) took 35 minutes, SIGNOFF OPEN with every failure on the pending list.
comp_offset's 30 samples took 0.2-0.4 minutes each and ran from minute 19 to 25; overload and
power_up ran from 25 to 34; the second loop_dc runs ended at 34-35. The loop runs took 3.4-3.8 s
a cycle with 494,318 Newton iterations for loop_dc at tt, 0 FS, against 476,071 in the CI of
commit c881266 (the buffered ready adds about 4 %): the machine ran an iteration in 2.05 ms here
and 4.9 ms there, and the same deck cut to 0.3 us ran alone in 35.7 s here against 43.2 s two
hours before with six short runs beside it. So a CI's minutes follow the machine's speed of the
day as much as the design; the Newton iterations in each loop run's log (rusage) follow the design.
Two loop_dc runs in a row on one core set the length now (2 x 17-18 minutes); a machine at half
this speed would take about 70 minutes.
