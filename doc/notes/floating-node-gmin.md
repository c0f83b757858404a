# Floating node drift from the simulator's gmin

**Seen.** In the first latency bench run at tt (`signoff sim signoff/bhinna_pixel.toml latency --corner tt`, schematic), with the bias switch and level shifters in the run, vdiff climbed by about 1.25 mV/us after every release. It crossed the OFF threshold every 26 us, and the latency bench counted false OFF requests before the step.

**Cause.** In copies of that run's deck, between 27 and 44 us the floating node lost about 0.58 fC, which is 34 pA. The devices on the node leak about 1e-16 A each (operating points of the switch, dummy and amplifier gate taken alone). The drift did not change with the time step (20 to 100 ns), with abstol at 1e-15 or with chgtol. It vanished when 0 V sources split the node between its devices. It also vanished with `gmin=1e-15`. The 1e-12 S conductances that ngspice adds for convergence leak a node that has no DC path, and C2 integrates that current.

**Fix.** The configuration's `[spice]` options set `gmin=1e-15`. This is a simulator setting. It removes a leak that the circuit does not have, and it eases no limit.

**Side effect seen.** One threshold mismatch sample failed to find an operating point with gmin at 1e-15 and found one at 1e-12. The cause was the power-down start, which is covered in its own note.
