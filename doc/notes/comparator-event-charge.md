# Comparator output stage and the charge per event

The comparators of the change detector referred to vss have a current-starved first stage, a second stage whose pull-up is limited to a copy of the first stage's current, and an output inverter. The figures below are from a copy of the latency deck at tt that also records the comparators' inner nodes and the vdd current, on the schematic (twofold step each way at 1 nA). The charge is counted from 60 to 90 us, which covers the step, the handshake and the release, less the idle current of 0.157 uA. The 50 fF request line alone takes 0.165 pC.

## Attempt 1: plain output inverter

**Seen.** 3.46 pC for an ON event, with the supply current above idle plus 2 uA for 0.23 us and crowbar currents of 30 to 60 uA through the output inverter.

**Cause.** n2 moves on limited currents. When ON trips it falls from 3.3 V to 1.5 V in about 50 ns and then stalls, because the output's rise couples back into it, while the 0.6/0.45 and 0.3/0.45 inverter on it conducts tens of microamps. After the reset n2 crawls up on 36 nA for about 170 ns through the same range. 1.35 pC goes in that crawl and 0.66 pC in the stall.

## Attempt 2: weak, skewed output inverter

**Fix tried.** The inverter's PMOS became 0.3/3, which puts the trip near 0.8 V, where n2 arrives early on its limited current, and caps the crowbar current at a few microamps.

**Seen.** 1.22 pC ON. n2 still fell slowly through its range, because the first stage only has its small surplus current to swing M2's Miller capacitance (n1 sat on a plateau at 0.57 V while n2 fell).

## Attempt 3: higher clamp, larger pull-up, narrow M2 (taken)

**Fix.** Two stacked diodes clamp the ON stage's n1 near 0.9 V, so that M2 is driven harder once the stage trips. The OFF stage keeps one diode, so that its n1 rests near 0.6 V, just above where M2 trips, and needs little swing. The ON second stage's pull-up is 4 I_on (it flows only during an event). M2 went from 2/0.45 to 0.5/0.45, which cuts its Miller capacitance four times, and the output PMOS is 0.3/4 with a 0.3/0.45 NMOS, which halves the gate capacitance on n2.

**Seen.** 0.833 pC for an ON event and 0.929 pC for an OFF event at tt, with the current above idle plus 2 uA for 0.05 and 0.07 us. Latency went from 2.05 to 2.00 us ON and from 3.92 to 2.94 us OFF. The event_charge bench holds these at every corner on the extracted pixel.

## OFF output held low at ss_hot

**Seen.** With the OFF stage's clamp at 0.3/4 and M2 at 0.5/0.45, the latency and threshold benches at ss_hot raised no request at all: req_off stayed high from the first release on (schematic).

**Cause.** Once the OFF output has fallen, the regeneration adds 4 I_off to n2's pull-up, and M2 has to overcome it when the event ends, with its gate at n1's rest level. That level, about 0.63 V at ss_hot with the 0.3/4 clamp, was too low for a 0.5/0.45 device to sink some 160 nA there, so the stage stayed latched.

**Fix.** M2 is 1/0.45 and the clamp 0.3/12, which lifts n1's rest to about 0.71 V at tt. A regeneration of one I_off instead also released it, but left n2 slow at the trip, and the OFF event took 1.23 pC. With the fix the OFF event takes 0.825 pC at tt and the OFF latency is 3.30 us at tt and 3.68 us at ss_hot.

## Charge per event at the fast corners

**Seen.** With the sizes above, the event_charge bench gave 0.79 and 0.83 pC at tt but 1.03 to 1.06 pC ON and 1.11 to 1.21 pC OFF at ff_cold and ff_hot, over the 1 pC row (schematic, every corner).

**Cause.** A copy of the event_charge deck at ff_cold with the comparators and the reset switch on supplies of their own showed where it went. The OFF comparator took 0.56 pC, mostly while n2 crept from 0.5 to 0.8 V on I_off/2 against the output inverter, whose weak PMOS still carries 7.6 uA at ff_cold. The reset switch took 0.70 pC. Its request drivers, sized for 10 ns edges, took about 0.1 pC of crowbar current beside the 0.18 pC of the column wire, and its off inverter and NAND gates, each with a 0.6 um PMOS, read the comparators' slow rising edges and took 0.25 pC more. The ack inverter took its share on both 5 ns edges of every ack.

**Fix.** The output PMOS is 0.3/6 and the output NMOS 0.6/0.45, which lowers the trip toward M2's range, and the OFF stage's pull-up is I_off (17 nA more at rest). In the reset switch the drivers are 1/0.5, the ack inverter is 0.3/1, and every PMOS that a comparator output drives is 0.3 um wide and 1 to 1.5 um long. The event_charge bench then gave 0.44 to 0.87 pC at the five corners, ON and OFF, with the current above idle plus 2 uA for at most 0.09 us (schematic). Latency stayed at 1.85 to 2.23 us ON and 2.96 to 3.50 us OFF.
