# hostim

hostim is a single-channel current stimulator IP on SKY130 for an implanted functional electrical
stimulation chip. It sinks 0 to 1.275 mA in 5 uA steps from one of four cathodes of a nerve cuff, or
shares it between two to four of them, and returns the charge through a three-step passive discharge
to the anode. The amplitude comes from a fully monotonic 8-bit current-steering DAC whose 255 PMOS
unit sources each decode their own row and column thermometer lines, so a rising code only ever
adds units. A power-up trim brings full scale within 2% of 1.275 mA. The channel runs from a 1.8 V
core (1.62 to 1.98 V) and a 4.5 to 5.5 V electrode supply on g5v0d10v5 devices, over 0 to 85 C.

```
 IREF 10 uA                 VDD                                     VDDH = ANODE
    |                        |                                            |
+---v------+ VBP VBPC VSW +--v-----------+ IOUT 0..159 uA +---------------+--------+
| bias_gen |------------->| dac_array    |--------------->| output_stage, gain 8   |--> CATH1..4
| 5-bit    | IB_CN        | 16 x 16      |                | 4 groups x 12 slices   |
| trim     |------------------------------------------+-->| calibration cascodes   |--> VCAL
+--^--+----+              +--^------^----+            |   +--^---------------------+     |
   |  | IRC (to VREF)        | RT   | CT              |      | GRP_EN[47:0], CAL        |
   |  +-----------------+    |      |                 |      |                          v
+--+--------------------|----+------+-----------------+------+---+   +-------------------+
| hostim_ctrl: trim search, thermometer, split check, pulse limit |<--| cal_load, comparator |
|              and discharge timing                                |CMP+-------------------+
+--^-----------------------------------------+--------------------+
   | CLK RST_N EN STIM CODE[7:0] SPLIT[11:0]  | DIS[2:0]
                                      +-------v---------+
                                      | discharge: three level shifters, |
                                      | 4 cathodes x 3 legs to the anode |
                                      +------------------+
```

The leaf cells are xschem schematics in `xschem/`, the levels above them hand-written SPICE in
`spice/`, and the controller is synthesisable SystemVerilog in `rtl/`. In the whole-channel bench the
controller runs in ngspice through d_cosim and Verilator. The 16 x 16 unit array is drawn by a
Magic Tcl script, and every bench that contains it simulates its extracted netlist.

![Unit array, 38,565 um2 with its dummy ring and line buffers](doc/dac_array.png)

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from one run of
`signoff run signoff/hostim.toml` by `.ci/run` in a clean clone of commit 8b6d8e0 on 2026-12-20.
Rows with samples ran 10 fixed-seed mismatch samples at each listed corner, and the worst sample is
given. No figure comes from a model or an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Smallest DAC step (monotonic) | at least 0.01 LSB | 0.951 | 0.949 | 0.955 |
| Largest DNL | at most 0.5 LSB | 0.049 | 0.051 | 0.057 |
| Largest INL (stretch) | at most 1 LSB | 0.38 | | |
| Full scale after trim, into 1.7 kOhm | within 2% | -0.35% | +0.36% | -0.55% |
| Full scale before trim (printed) | none | -0.41% | -1.46% | +0.57% |
| Calibration time (stretch) | at most 30 us | 21.5 us | 21.5 us | 21.5 us |
| Worst amplitude error over the code walk | at most 2% of full scale | 0.35% | 0.36% | 0.55% |
| Fast edge, 97.5% of full scale | at most 1 us | | 0.057 us | |
| Cathode matching, I0/2 and I0/2 at 0.85 V | at most 4% of I0 | 0.42% | 0.44% | 0.38% |
| Discharge steps 1, 2, 3 | at most 127.5 uA each | 96.9, 106.0, 106.8 uA | 88.4, 101.7, 109.5 uA | 106.1, 109.8, 103.0 uA |
| Residue 20 ms after the pulse | at most 100 mV | 27.0 mV | 30.1 mV | 24.3 mV |
| Idle power, enabled at code zero | at most 0.8 mW | 0.346 mW | | |
| Model against transistors | within 1% | not built | | |
| Controller rows (bench, reset test, flow) | | not built | | |

The project's own rows, from the design review, in the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibration trip point over mismatch (offset, ratio, IREF copy) | within 0.9% | -0.68% | | |
| Group 1 into V(CAL) against cathode 1 at VDDH - 2.17 V | within 0.3% | 0.062% | 0.060% | 0.097% |
| Cathodes 2 to 4 against cathode 1 over mismatch | at most 0.9% | 0.55% | | |
| Leg 1 alone from 0.65 V, as after a reset | at most 127.5 uA | 99.2 uA | 91.5 uA | 107.5 uA |
| Leg current with VDD at 0 after VDDH rises | at most 1 uA | 8 pA | 8 pA | 39 pA |
| Leg 2 of four cathodes after VDD rises | at least 150 uA | 233 uA | 224 uA | 243 uA |

The untrimmed error is taken from the calibration path at the search's first trial (TRIM 16), as
the ratio of the drops on R_d and R_ref, because no pulse can reach a cathode before calibration.

## Running it

You need the tools of the `chip` machine (ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog, the sky130A PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on
the items listed in `signoff/pending`.

Run the whole channel at typical (power-up, calibration and one pulse on cathode 1):

    make channel

Run every test and the whole sign-off of both configurations, as CI does:

    make test

`.ci/run` installs what is missing, builds everything from source and then runs `make test`.

## Operation

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V core and ground |
| VDDH | supply | 4.5 to 5.5 V compliance supply |
| IREF | in | 10 uA reference current into the pin |
| ANODE | inout | Electrode anode, tied to VDDH outside |
| CATH1 to CATH4 | out | Cathode sinks through 2 uF safety capacitors |
| CLK | in | 1 MHz clock |
| RST_N | in | Asynchronous reset, active low |
| EN | in | Channel enable; a rising EN, or EN high at reset release, starts calibration |
| STIM | in | A rising STIM requests a pulse, which lasts while STIM is high, at most 1000 clocks |
| CODE[7:0] | in | Amplitude, 5 uA x CODE, followed during the pulse one clock late |
| SPLIT[11:0] | in | 3 bits per cathode: 0, I0/4, I0/3, I0/2, 2I0/3, 3I0/4, I0 (codes 0 to 6) |
| READY | out | Calibration done |
| ERR | out | The last request was refused, or the trim search ended at 0 or 31 |

A pulse request is taken once per rising STIM with READY high. It is refused, with ERR, when a
SPLIT field is 7, when the fields do not add up to I0, or when it comes within 20 ms of the end of
the last pulse. The current starts one to two clocks after STIM rises. When a pulse ends, the
discharge legs close 1 clock, 5.5 ms and 9.5 ms later. Dropping EN ends a pulse in the same way and
aborts a calibration. After a reset that comes less than 20 ms after a pulse's end, you must wait
20 ms before the next STIM, because the controller cannot tell such a reset from the one at
power-up.

## Bench times

CPU time of one run of each deck, one thread, from the same run (mean over the mismatch samples
where a row has them). The sign-off runs six simulations at a time, because each whole-channel
netlist takes 3.1 GB in ngspice.

| Deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| `dac_ramp` | 422 s | 511 s | 773 s (up to 1215 s) |
| `channel` | 786 s | 2550 s | 2150 s |
| `steering` | 28 s | 28 s | 25 s |
| `discharge` | 112 s | 109 s | 106 s |
| `fast_edge` | | 167 s | |
| `idle` | 107 s | | |
| `cal_path` | 22 s | | |
| `cal_gain` | 28 s | 29 s | 35 s |
| `group_match` | 53 s | | |
| `shifter_wake` | 1 s | 1 s | 1 s |

The whole sign-off took about 88 minutes on 8 cores, against the 30 minutes it aims at. The code
sweep of `dac_ramp` and the corner runs of `channel` take most of it. The longest single runs,
`channel` at ss_cold (43 minutes) and `dac_ramp` at ff_hot (20 minutes), have 75 and 45 minutes
allowed.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, drawn and edited in xschem |
| `spice/` | `dac_array` (written by `generators/dac_array.py`, `make array`), `output_stage`, `discharge` and the top `hostim_channel` |
| `layout/` | Magic Tcl script of the 16 x 16 unit array (`make layout`) and its picture script |
| `rtl/`, `mk/rtl.mk` | Controller, its d_cosim wrapper and their build |
| `benches/` | ngspice decks of the sign-off rows |
| `measure/` | The figures that the decks' post scripts print, with tests in `tests/` |
| `signoff/` | Sign-off configurations (`hostim.toml` for the channel, `hostim_array.toml` for the drawn array), locked limits and the pending list |
| `doc/`, `notes/` | Design review table, the array picture and the design notes of each block |
