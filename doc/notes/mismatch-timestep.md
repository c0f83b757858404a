# Mismatch samples that stopped on the threshold ramp

**Seen.** The 300-sample mismatch run at tt and ss_cold (`make review-mismatch`, extracted pixel) lost three tt samples (116, 179 and 241) to ngspice's "timestep too small", each just after a request rose on the ramp and the bench's acknowledge answered it (sample 241's log blamed node ib_pr). signoff gives no statistic for a run with a failed sample, so the samples that ran were all that could be quoted.

**Attempt 1.** `maxord=2` added to the options of a copy of sample 116's deck. It stopped at the same time, 291.5 us.

**Attempt 2.** `.option reltol=5e-5` in the threshold deck. Samples 116, 179 and 241 then ran to the end, but a whole rerun stopped on six other tt samples (155, 188, 189, 244, 266 and 272), two of them during the supply ramp at 0.29 us. The run was stopped there.

**Attempt 3.** The deck's largest step held to 50 ns instead of 100 ns, at the usual tolerance. All nine samples above ran to the end in copies of their decks, and so did they at 20 ns, which costs about three times the run time. A whole rerun at 50 ns then stopped on tt sample 165, at 554 us on the falling ramp, 40% below 1 nA, just after its second OFF request.

**Attempt 4 (taken).** At the usual tolerance every failure came at a handshake, and the threshold needs only the first request of each ramp. The deck now stops each ramp once that request is up (`stop when`, at three quarters of vdd), at the usual step and tolerance. The ten samples above ran in copies of their decks, and sample 1 read 22.62% and 24.79%, against 22.60% and 24.80% when run on through its handshakes. The bench at tt reads the same 22.03% and 23.66% as before, and each run takes about half as long.

**Result.** The whole run at tt and ss_cold then finished all 600 samples (`make review-mismatch`, extracted pixel), with a sigma of 2.58% (ON) and 1.69% (OFF) at tt and 2.77% and 1.81% at ss_cold.
