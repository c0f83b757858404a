# Drift of the stored level from the MIM's series resistor

**Seen.** With the pixel armed under steady light, vdiff drifted toward OFF by 13.6 mV/ms at tt (drift bench, `signoff sim signoff/bhinna_pixel.toml drift --corner tt`, schematic, before the fix). That is about 140 fA onto the floating node, a hundred times its junction leakage, and of the opposite sign. It pulled the ramp thresholds by about 2% contrast (tt: 21.9% ON and 20.9% OFF with it, 20.1% and 22.3% without it), and a rise slower than a few milliseconds raised no ON event.

**Cause.** The kit's `cap_cmim` is its MIM core behind a 55 mohm resistor on the first terminal, the top plate. C1 and C2 had the floating node on that terminal, so eleven 18 S conductances hung on a node with no DC path, and ngspice's round-off on them integrates into a steady false current. `bench/mim_leak.spice` shows it with no transistor at all: two nodes, each with eleven 2.6 x 2.6 um units to fixed voltages, one on the top plates and one on the bottom plates. At tt the top-plate node lost 0.78 mV/ms (about 90 fA), and the bottom-plate node did not move (`make mim-leak`, `signoff sim review/review.toml mim_leak --corner tt`). ngspice keeps the first definition of a subcircuit, so the kit's model can't be replaced by one without the resistor.

**Fix.** C1 and C2 are turned round. The floating node is their second terminal, which is also the Metal5 bottom plate that the layout shares under the whole array. The drift bench then gave -0.018 mV/ms at tt, +0.006 at ss_cold and -1.58 at ff_hot (schematic), which is the reset switch's and dummy's junction leakage. Its sign is toward ON, as expected for p+ junctions in an n-well at vdd. The drift row holds it within 3 mV/ms at every corner.
