# cdac: BPD later than its 0.3-0.5 ns target

**Seen.** First cut: TRK -> buf_1 (T1) -> buf_1 (T2) -> nor2_1 -> buf_4/inv_4 (RS, about 30 gate
inputs) -> bottom-plate drivers, and BPD = RS through a kit dlygate4sd1_1 and a buf_2. Schematic
transient at tt: BPD rose 0.66 ns after TRK fell at the cdac pin; the bottom plates only started to
move 0.42 ns after TRK.

**Cause.** Two buffer delays before RS, a slow rising edge of nor2_1 into the heavy RS/RSB load,
and a delay cell in the BPD path.

**Fix (partial).** RS = nor(TRK, T1) (one buffer less; the TGs, on T1 through buf_4, still open
first), nor2_2 into buf_8/inv_8, BPD = RS through buf_1, buf_1, buf_2: BPD 0.555 ns after TRK at tt (bench cdac_step, schematic; 0.886 ns at ss_cold, 0.403 ns at ff_hot),
with the bottom plates within 5% of their final level. Still above the 0.5 ns target; the rising
edge of RS0 (nor2_2 driving buf_8 and inv_8, about 0.2 ns) is the next thing to speed up.
