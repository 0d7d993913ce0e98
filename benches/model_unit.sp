hostim unit current and trim law for the model
* The model bench adds the corner's header and the cell netlists.

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Decode the swept code into the five trim lines, each through 1 kOhm
vcode code 0 0
btrim0 trim0_drive 0 v = {vdd} * (v(code) / 2 - floor(v(code) / 2 + 1e-6) > 0.25 ? 1 : 0)
btrim1 trim1_drive 0 v = {vdd} * (v(code) / 4 - floor(v(code) / 4 + 1e-6) > 0.375 ? 1 : 0)
btrim2 trim2_drive 0 v = {vdd} * (v(code) / 8 - floor(v(code) / 8 + 1e-6) > 0.4375 ? 1 : 0)
btrim3 trim3_drive 0 v = {vdd} * (v(code) / 16 - floor(v(code) / 16 + 1e-6) > 0.46875 ? 1 : 0)
btrim4 trim4_drive 0 v = {vdd} * (v(code) > 15.5 ? 1 : 0)
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

* Bias as in a pulse, comparator and reference branch off
xbias vdd 0 iref trim0 trim1 trim2 trim3 trim4 0 vbp vbpc ib_cn ib_cmp irc bias_gen
rirc irc vdd 50k

* One row of unit cells, all on, into the mirror reference
xunit0 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit1 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit2 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit3 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit4 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit5 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit6 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit7 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit8 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit9 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit10 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit11 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit12 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit13 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit14 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
xunit15 vdd 0 vbp vbpc 0 hi 0 row 0 unit_cell
vprobe row iout 0
xref 0 iout ib_cn output_ref

* Sweep without device bypass, which gave false points in DC sweeps
.option bypass=0

* Keep one static XSPICE instance in the deck
* With an event-driven instance ngspice continues each code from the last solution
* instead of solving all 32 afresh with gmin stepping. maxord=1 shortens the stale
* BSIM4 state of the next codes, as in dac_ramp.
.model hold_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
astatic [hi] [d_static] hold_in
.option maxord=1 noopiter

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
let irow = i(vprobe)
wrdata unit.txt irow
.endc
.end
