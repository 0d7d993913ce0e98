hostim discharge leg resistances for the model
* The model bench adds the corner's header and the cell netlists.
.include spice/discharge.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Close one leg in each network, through the level shifters, 1 kOhm from the controller
vclose close_src 0 {vdd}
rclose1 close_src close1 1k
rclose2 close_src close2 1k
rclose3 close_src close3 1k
xleg1 vdd 0 vddh vddh close1 0 0 cath1 vddh vddh vddh discharge
xleg2 vdd 0 vddh vddh 0 close2 0 cath2 vddh vddh vddh discharge
xleg3 vdd 0 vddh vddh 0 0 close3 cath3 vddh vddh vddh discharge

* Hold each cathode 0.65 V below the anode, as a full-scale pulse of 1 ms leaves it
vprobe1 cath1 held 0
vprobe2 cath2 held 0
vprobe3 cath3 held 0
vheld held 0 {vddh - 0.65}

.control
set wr_singlescale
set wr_vecnames
op
let across = v(vddh) - v(held)
let ileg1 = i(vprobe1)
let ileg2 = i(vprobe2)
let ileg3 = i(vprobe3)
wrdata legs.txt across ileg1 ileg2 ileg3
.endc
.end
