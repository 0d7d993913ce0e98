# Controller

## Synchronisers and reset

EN, STIM and CMP each pass two flops before any logic reads them, and RST_N reaches the other
flops through a reset synchroniser. A falling RST_N clears every flop at once, and the logic
leaves reset on the second rising CLK after RST_N rises. STIM's two stages reset high, like the
edge detector behind them, so that a STIM held through a reset is no request. The discharge timer
starts at 3 after a reset, so that legs 2 and 3 still close 5.5 ms and 9.5 ms after RST_N rises.

A reset release opens the 20 ms discharge window as a pulse's end does, because the controller
cannot tell a power-up from a reset that cut a pulse or its discharge. The window ends as if the
pulse had ended on the clock edge before RST_N rose: the first request that can be accepted acts on
the 19,999th rising CLK after the rise. A rising STIM before READY is no request and leaves ERR as
it is. A rising STIM after READY and inside the window is refused with ERR. The host therefore
waits 20 ms after every reset release before the first pulse.

The window length is the parameter `WindowClocks` (20,000). The d_cosim wrapper
`rtl/hostim_ctrl_cosim.sv` sets it to 32, because the whole-channel transient cannot run 20,000
idle clocks and pulses right after the power-up calibration. The timer still runs to 9,500 for
the legs there. The flow, `ctrl_bench` and the Icarus tests use the controller as built, with
20,000.

| From | To | First cut | Now |
|---|---|---|---|
| STIM rises | current starts (RT, CT and GRP_EN load) | 1 to 2 clocks | 3 to 4 clocks |
| STIM falls | current stops | 0 to 1 clock | 2 to 3 clocks |
| EN rises | CAL and CMP_EN rise | 0 to 1 clock | 2 to 3 clocks |
| EN rises | READY rises | 21 to 22 clocks | 28 to 29 clocks |
| RST_N rises | first edge that acts | the next edge | the third edge |

The length of a pulse is unchanged, because both of its edges pass the same synchroniser.

## Calibration timing

A trial now takes five clocks. The synchroniser's first stage samples CMP three clocks after the
trim code and the lines change, and the decision follows two clocks later. With the four clocks of
settling of the first cut each trial would take six clocks, and READY would rise 33 to 34 clocks
after EN. The whole-channel bench raises STIM 30 us after EN, so its pulse would then never start,
and the stretch row for calibration time (30 us) would be missed. The first trial now samples
3 us after the lines rise and 4 us after CMP_EN, and each later trial 3 us after its code changes.

Before `cal_settle` moved to the new timing, its own waveforms, read 1 ns before the
edges 3 and 2 clocks after each change by the formula of its post script, give the residue below
as a share of one trim step. The runs were `signoff sim signoff/hostim.toml cal_settle` at each
corner. Two clocks would miss the 10% row, and three keep more than eight times under it.

| Sampled after | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 clocks, trials 1 and 2 | 0.076%, 0.0024% | 0.070%, 0.0026% | 0.13%, 0.0012% |
| 3 clocks, trials 1 and 2 | 1.00%, 0.012% | 0.81%, 0.012% | 1.18%, 0.023% |
| 2 clocks, trials 1 and 2 | 10.7%, 0.66% | 10.3%, 0.69% | 10.7%, 0.91% |

With the synchronisers `channel` at tt gave 28.5 us from EN to READY and -0.063% full scale after
trim, against 21.5 us and -0.06% before.

## ERR

ERR is one flop, with a second flop that remembers a range error. A search that ends at TRIM 0 or
31 sets both, and the start of the next calibration clears the range error and the ERR that it
raised. A refused request sets ERR. An accepted request sets ERR to the range error, so it clears
only a refusal.

## Reset test

`tests/ctrl/hostim_ctrl_reset_tb.sv` (`make ctrl-reset`) starts Icarus with every flop and input
unknown and asserts RST_N at power-up before any clock, in a calibration, in a pulse, and between
legs 2 and 3 of the discharge window. It samples all 91 output bits as RST_N falls, after each
clock while it is held, as it rises and 1 ns after every later rising CLK, and prints the number
of bits that were ever X or Z as `unknown_outputs`. Each pulse waits out the 20 ms window of the
reset before it. The planted fault
`tests/faults/unreset_trim.patch` leaves the trim register out of the reset and gives 5
(`signoff sim signoff/hostim.toml ctrl_reset` on a clone of commit 639332b with the patch applied).

## Flow

`flow/ctrl_flow.py` runs the stock ORFS flow (`make finish`) on sky130hd with `flow/config.mk` and
`flow/hostim_ctrl.sdc` into `build/flow/`, on one core. Yosys reads the RTL with `read_slang`. The
flow repairs at two corners, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V. The slow library
encloses the core's 1.62 to 1.98 V and 0 to 85 C, and the fast one is the kit's fastest, 30 mV
short of the highest supply. `flow/ctrl_check.tcl` then extracts the routed design with the kit's
maximum and minimum RC rules, times the slow corner at maximum RC and the fast corner at minimum
RC with propagated clocks, and counts unrouted nets and antenna violations. The detailed router's
DRC count, the unrouted nets and the antenna violations add up to `route_violations`.

| Constraint | Value |
|---|---|
| Clock | 1000 ns, 0.1 ns uncertainty |
| Derate | 5% early and late, cells and nets |
| CODE and SPLIT | 200 ns after CLK, driven by buf_2 |
| EN, STIM, CMP, RST_N | at most 20 ns to the first stage, no hold check |
| Outputs | 200 ns before CLK, 50 fF each |

The worst setup slack is the 20 ns bound of the asynchronous inputs (19.36 ns at the slow corner).
The clocked paths keep 793 ns, on SPLIT into the held split. The worst hold slack, 0.112 ns at the
fast corner, is the reset synchroniser's second stage, whose D pin is wired straight to the first.
The design has 126 flops and 1009 instances, tap cells included, on a die of 132 by 132 um.

## Design failures met

1. **Flow over its time budget.** The first run took 8.3 minutes on one core, of which the
   detailed router's pin access took 1.9 minutes, the same work that global routing had done
   already. Fix: `-no_pin_access` in `DETAILED_ROUTE_ARGS`, so the router reuses the access points
   stored after global routing. The flow then took 6.3 minutes with the same routing result.

2. **A reset within 20 ms of a pulse's end let the next pulse stack charge.** The window was
   open only after a pulse had been seen since the last reset, so a reset 5 ms after a pulse
   and a STIM 6 ms after it put a second pulse on an electrode still holding the first one's
   charge. Fix: every reset release starts the window, and the flag that gated it is gone. The
   `ctrl_bench` case `reset_window_after_pulse` now passes and counts in `ctrl_bench.failures`,
   and the cases `reset_window` of `ctrl_bench` and of the Icarus test time the window from
   the release.
