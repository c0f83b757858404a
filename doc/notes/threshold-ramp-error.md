# Ramp error of the threshold bench

**Seen.** `make review-ramp` runs the threshold bench on its 1 ms exponential ramp and on one three times slower (tau = 3 ms), schematic. The slower ramp reads lower on both polarities:

| Corner | ON, 1 ms | ON, 3 ms | OFF, 1 ms | OFF, 3 ms |
|---|---|---|---|---|
| tt | 20.07% | 19.45% | 22.31% | 21.52% |
| ss_hot | 21.33% | 20.48% | 21.71% | 21.08% |

The differences of 0.6 to 0.85% contrast are more than the 0.5% that the design review allows. The plan's estimate of 0.2% took the ramp error as the step latency over the ramp's time constant, which is 1.6 to 3.6 us over 1 ms.

**Cause (analysis, not yet confirmed by a probe of the comparator).** On a slow ramp the comparator is not driven by a step but by an overdrive that grows from zero. Its output charge is the integral of gm times that overdrive, so the delay grows as 1/sqrt(ramp rate), not as a fixed latency. With gm of about 0.5 uS, 33 fC to half the rail, and vdiff moving about 0.22 V per ms on the 1 ms ramp, the delay is about 24 us, an error of about 2% contrast. The 3 ms ramp has about 1.4%, and the difference of about 0.6 to 1% matches the table. Both ramps move both polarities the same way, which a drift of the stored level would not do.

**On the drawn pixel.** After the ratios were set on the extraction and the OFF request got its Schmitt trigger, the same run (extracted pixel) gave:

| Corner | ON, 1 ms | ON, 3 ms | OFF, 1 ms | OFF, 3 ms |
|---|---|---|---|---|
| tt | 22.03% | 21.09% | 23.66% | 22.52% |
| ss_hot | 24.45% | 23.13% | 22.17% | 21.30% |

The differences grew to 0.9 to 1.3%. The Schmitt trigger trips lower on a falling off_b, so the OFF comparator's output has further to go on a slow ramp.

**Status.** Open, and listed in `signoff/pending`. If the error scales as 1/sqrt(rate), the static thresholds are the 1 ms figures less the difference divided by 0.42, that is about 2 to 3% contrast lower on the drawn pixel (tt: about 20% ON and 21% OFF), still well inside 15 to 30%. The CI threshold figures therefore read high by about that much. A slower ramp in CI would cost three times the threshold bench's time, which is most of the run.
