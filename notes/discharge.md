# Discharge network

## Structure

- `level_shifter`: an input inverter on VDD, a cross-coupled thick-oxide latch on VDDH with long
  (L = 2) pull-ups and 2/0.5 pull-downs, and a wake-up device that tips the latch to OUTB high
  (switch off) as VDDH rises while VDD is absent. The wake-up device only conducts in the off
  state, where its drain is already low, so it draws no static current.
- A keeper, a pfet_g5v0d10v5 0.42/10 from VDDH to OUTB with its gate on VDD, holds OUTB at VDDH
  while VDD is absent. With VDD up its gate drive falls to VDDH - VDD, and it costs 4.3 uA a
  shifter at ff (1.98 V, 5.5 V, 85 C) while its leg is closed.
- `discharge_leg`: a pfet_g5v0d10v5 16/0.5 switch from the anode and a res_high_po head resistor,
  1 kOhm together. Legs 1 and 2 add res_high_po in series in `spice/discharge.spice`, for 4.9 kOhm
  and 4.2 kOhm in all. Every res_high_po is 2.85 um wide, a width that the kit's Magic rules draw.

## Design failures met

1. **Leg resistance twice the target.** A 4/0.5 switch has about 1.3 kOhm on at 5 V of gate drive,
   which made leg 3 2.3 kOhm instead of 1 kOhm. Fix: 16/0.5 (about 0.4 kOhm), and the head
   resistor shortened to 1.3 squares.
2. **A weak always-on pull-down for the wake-up state drew static current.** The first wake-up
   device had its gate on VDDH and fought the latch whenever the leg was closed, about 10 uA per
   shifter. Fix: its gate on OUTB, so it helps only the off state.

3. **The legs conducted while VDDH rose with VDD absent.** The wake-up device acts only once OUTB
   passes about 1 V, and the leg switch turned on before that: on a 100 us VDDH ramp the legs drew
   up to 325 uA from a 0.65 V electrode, and on a 10 ms ramp at ss_cold 257 uA. The row then
   averaged the current after the latches had flipped and read 8 pA. Fix: the keeper above, and
   `legs_wake_off` now takes the peak over the whole ramp, 100 us and 10 ms, from 5 us on (the
   uic start charges the cathode's junctions in the first microsecond). With the keeper's gate on
   VSS it drew 20 uA a shifter at ff with L = 5 and let 0.64 uA through at ff_hot with L = 20; the
   gate on VDD and L = 10 gives 0.36 uA at ff_hot and 4.3 uA static.
4. **Leg resistors 2 um wide.** The kit's Magic technology file draws res_high_po only at 0.35,
   0.69, 1.41, 2.85 and 5.73 um. Fix: 2.85 um, lengths scaled by 1.425 (leg 1 32.8 um, leg 2
   26.6 um, head 3.78 um).

## Leg values

With the electrode at 1.7 kOhm and 2 uF charged to 0.65 V, and the resistors 18% off either way,
4.9, 4.2 and 1.0 kOhm keep every step at least 10% under 127.5 uA and the residue at 20 ms under
40 mV. The sizes were found with a short calculation over these values; the bench `discharge`
checks them on transistors.
