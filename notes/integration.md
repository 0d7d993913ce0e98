# Whole-channel simulation

## Design failures met

1. **Runs killed for memory.** Every sky130 MOSFET instance costs about 0.85 MB in ngspice, because
   the kit's device subcircuits carry their binned model cards. The channel has about 3,700
   devices, so one run takes 3.1 GB, and ten mismatch samples at once were killed by the kernel.
   Fix: `make test` gives signoff as many jobs as free memory allows at 3.5 GB each, six on an
   8-core machine with 24 GB.
2. **Electrode capacitor charged to VDDH in the first operating point.** In the whole-channel
   bench the controller's outputs are all low at time zero, so every leg was open and the
   cathode floated to ground in the DC solution. The 2 uF capacitor then started with about
   5 V on it, and the transient crawled through its discharge. Fix: the bench sets the
   electrode's initial condition, discharged, as it is at power-on with a leg closed.
3. **XSPICE lowers the truncation tolerance.** With d_cosim in the deck ngspice sets trtol to 1,
   which multiplied the time points. Fix: `set xtrtol=7` in the channel deck, the default.
   With the two fixes, 20 us of the channel took 115 s instead of more than 15 minutes.
4. **The code sweep stalled at the mirror input.** A DC sweep of the code with the array driving
   the output-stage reference took about 430 Newton iterations a code, with gmin stepping at most
   codes, and did not finish in 30 minutes. The first cut held IOUT at 0.75 V with a source and
   swept the output stage on its own, which put two ideal sources between the blocks. Cause: in
   the HSPICE-compatible mode a DC sweep point that misses convergence within `itl2` (50)
   iterations is solved again from scratch with gmin stepping, and with the mirror attached a code
   that flips a line buffer and its cells needs 100 to 200 iterations. Fix: `dac_ramp` is now one
   circuit (array into the real mirror input, cathode 1 through 1.7 kOhm to VDDH). One static
   XSPICE instance puts the sweep on ngspice's event-driven path, which starts each code from the
   last solution. The ramp then takes 31,528 iterations at tt (448 s of analysis, 14 ms an
   iteration), with gmin stepping at about 30 codes. Raising `itl2` to 400 helps the first 48
   codes (8,971 iterations against 13,625) but costs more over the whole ramp (36,490). Sweeping
   from code 255 down to 0 gives the same currents (within 0.4 nA) in 17,583 iterations (261 s),
   so the deck sweeps downwards.
5. **ngspice's `>=` in a B-source.** `floor(x) >= 15 ? 1 : 0` gave 0 with floor(x) equal to 15, while
   the same test against 14 worked, so row line 15 never rose in the code sweep and codes 240 to
   255 came out 16 units short. Fix: the benches compare against half-integers
   (`floor(x) > 14.5`).
6. **Corner runs much slower than typical.** The code sweep took 422 s at tt, 511 s at ss_cold
   and up to 1215 s at ff_hot, where most points needed gmin stepping, and the whole channel took
   786 s at tt against 2150 s and 2550 s at the corners. `bypass=1` is now set for every
   simulation in `signoff/hostim.toml`, which skips device evaluation where the terminal voltages
   have not moved. It brought the channel to 761 s at tt (8,156 time points, 33,481 iterations)
   and 1,882 s at ss_cold (9,962 time points, 1,875 rejected, 120,896 iterations) with the same
   figures. At ss_cold each time point of the pulse takes about 12 Newton iterations against 4 at
   tt, and the step is cut back by truncation error each time it reaches 40 to 70 ns while the
   cathode current is flat and V(REF) moves by 0.4 mV, which is the size of the Newton tolerance
   (reltol times 1.62 V). The node that sets this is not found yet. Each clock edge costs 25 to 27
   time points in every phase, set by the PULSE corners and the doubling of the step back to
   200 ns; moving the pin bridges' delay from 1 ns to 0.5 ns changed no count (957 against 958
   points over the first 12 us). A stepped transient ramp was tried in place of the DC sweep and rejected: it
   took 10,559 iterations and 594 rejected time points for 48 codes, and the mirror input slews
   for several microseconds from code 0 to code 3 (0.625 uA into about 11 pF).
