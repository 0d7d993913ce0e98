# DAC core and bias generator, design notes

## pfet_01v8 threshold leaves no room for VSW above ground at ss_cold
A pfet_01v8 needs a Vsg of 0.98 V (W/L = 10/1) to 1.41 V (W/L = 1/8) for 0.625 uA at ss_cold, so
|Vth| is near 0.9 to 1.0 V, not the 0.5 V the headroom budget implied. With the switch node at
IOUT + 0.1 V = 0.9 V and a switch Vsg near 1 V, VSW would have to sit at or below ground.
Fix: the switches are W/L = 1/0.5, so the node lands near 1.05 V with VSW at ground, and the VSW
generator is a diode chain (VDD - Vsg(drop) - Vsg(switch replica)) over an NMOS sink, which
clamps near ground at ss_cold and tt and lifts VSW at ff_hot, where the switch Vsg is small.
Later the generator was removed and the low level tied to VSS inside the unit cell, because VSW
jumped to 0.235 V at a full-scale release (design review case C7).

## Single wide reference device did not match the unit source
The first PMOS reference was one W = 24 um device standing for 16 units of W = 1.5 um. The
narrow-width shift of the kit's pfet made full scale 207 uA instead of 149 uA (+39%).
Fix: the reference is 16 separate unit sources under 16 unit cascodes. The NMOS trim mirror
is built from one unit (W/L = 1/20, 4% of IREF) in parallel, and the trim bits from parallel
units on a 1% reference, so no ratio rests on the width of a narrow device. The trim DAC is
described in the calibration notes.

## Code sweep is slow
A 256-point DC sweep of the array takes about 35 Newton iterations a point, because each step
flips inverters rail to rail. Sparse needs 35 ms an iteration on 3300 devices, KLU 18 ms.
Fix: the deck sets `.options klu` (about 2x). rshunt and vntol did not cut the iteration count.

## Open points
- A 1 MOhm shunt on the IREF source takes V(IREF)/1 MOhm, 0.61 to 0.69 V here, so the pin
  receives 9.31 to 9.39 uA, and the calibration scales to the current the pin receives. The
  benches now give IREF a 1 GOhm source impedance, which costs under 0.07%.
- (First cut, before the tie to VSS) VSW stayed within 0.1 V of ground at every corner (0.06 V at ff_hot). The rail is then the
  triode resistance of the 25-unit sink (about 5 kOhm) plus 7.5 pF of PMOS decoupling.
  Its recovery after a full-scale code step has not been simulated.
- The cascode Vds is 0.19 V at ss_cold at full scale. A shorter switch (L = 0.35 um) would
  lower the switch node from 1.14 V and give the cascode more room.
- The IRC copy read 0.99976 to 1.0075 of the received IREF over 10 tt mismatch samples
  (sigma 0.28%) with 2/10 units near weak inversion. It now uses 1/20 units (see the
  calibration notes).
