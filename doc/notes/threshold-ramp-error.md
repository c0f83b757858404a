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

**Probe.** A scratch copy of the extracted tt runs that also wrote vdiff and both comparator outputs (not kept) shows three parts. vdiff lags the light by a constant 0.35 mV on the 1 ms ramp, about 1.5 us of the chain's own lag. Near the ON trip the comparator's rising output pulls vdiff back through its PMOS's gate-drain capacitance, because the closed amplifier has an output resistance of some tens of megohms at these rates: vdiff moves 1.9 mV for the last 0.01 ln units of light instead of 2.3 mV, and the faster ramp needs 0.5 mV more of it before req_on rises. On the OFF side off_b falls on its 10.5 nA sink from 3.29 V to the Schmitt trigger's 1.27 V, and the 1 ms ramp needs 2.1 mV more overdrive than the 3 ms ramp before req_off rises. The ON and OFF differences are therefore the comparators' own, as the analysis says.

**Attempt 1.** ib_diff, ib_on and ib_off raised together, keeping their ratios, in a scratch copy of the bias file (`signoff sim review/review.toml threshold --corner tt`, extracted pixel). Twice the current gave differences of 0.71% (ON) and 0.83% (OFF), and four times 0.55% and 0.62%, about the 1/sqrt(current) that the analysis expects. The ON threshold left the ratio law as the comparator PMOS left weak inversion, 28.5% and then 38.5% at tt, and four times costs 150 nA more, about 0.5 uW.

**Attempt 2.** The Schmitt trigger's PMOS widened from 0.6 to 2 um, so that off_b trips earlier on its way down (scratch copy of the reset switch, schematic, tt). The OFF difference went from 0.88% to 0.98%. Most of the delay is spent while off_b leaves its rail on an overdrive of a few millivolts, not on the swing to the trip point.

**Attempt 3.** A slower ramp for the bench itself: 3 ms against 9 ms (`signoff sim signoff/bhinna_pixel.toml threshold --corner tt --at tau=3e-3,9e-3`, extracted pixel, with the deck then at reltol 5e-5 and a 100 ns step) reads 21.09% and 20.61% ON, 22.52% and 21.94% OFF. The differences of 0.48% and 0.58% are about 1/sqrt(3) of those between 1 ms and 3 ms, so the law holds, and even this pair misses on OFF while it triples the threshold bench's share of CI.

**Status.** Out of reach with this comparator, and listed in `signoff/pending` with its best figure, 0.94% (ON) and 1.14% (OFF) at tt between 1 ms and 3 ms. Agreement within 0.5% needs a comparator whose output leaves its rail on a smaller overdrive (a cascode against the kickback, or positive feedback), which is a new comparator design. Following the 1/sqrt law from the three ramps, the static thresholds at tt are about 20.1% ON and 21.3% OFF, so the CI figures at 1 ms read high by about 2%, still well inside 15 to 30%.

## Attempt 4: the comparators of the change detector referred to vss

**Fix tried.** Each comparator now has a current-starved first stage whose output is clamped, so that it swings only about 0.5 V before a second stage, limited to a copy of the bias current, trips and regenerates (the note on the comparator output stage). The ON stage carries 29 nA and the OFF stage 26 nA.

**Seen.** On the extracted pixel a ramp three times slower reads 0.70% (ON) and 0.27% (OFF) lower at tt, and 0.73% and 0.31% at ss_hot (`make review-ramp`). OFF now agrees within 0.5%, ON does not. The ON input is 6/2, so its drain carries about 2.5 fF of gate-drain capacitance, and vdiff has to supply that charge as n1 swings, which adds to the first stage's charge. A cascode at the ON input's drain, or a smaller n1 swing before the second stage trips, is what is left to try.
