* hostim discharge network
.subckt discharge VDD VSS VDDH ANODE DIS0 DIS1 DIS2 CATH1 CATH2 CATH3 CATH4

* Shift the leg enables to the VDDH domain
xshift1 DIS0 GATE1 VDD VDDH VSS level_shifter
xshift2 DIS1 GATE2 VDD VDDH VSS level_shifter
xshift3 DIS2 GATE3 VDD VDDH VSS level_shifter

* Load the gate lines, four switches and 300 um of met1 each
cwire_gate1 GATE1 VSS 0.1p
cwire_gate2 GATE2 VSS 0.1p
cwire_gate3 GATE3 VSS 0.1p

* Build the legs of each cathode
xleg1_1 ANODE GATE1 TAIL1_1 VSS discharge_leg
xleg1_2 ANODE GATE2 TAIL1_2 VSS discharge_leg
xleg1_3 ANODE GATE3 CATH1 VSS discharge_leg
xleg2_1 ANODE GATE1 TAIL2_1 VSS discharge_leg
xleg2_2 ANODE GATE2 TAIL2_2 VSS discharge_leg
xleg2_3 ANODE GATE3 CATH2 VSS discharge_leg
xleg3_1 ANODE GATE1 TAIL3_1 VSS discharge_leg
xleg3_2 ANODE GATE2 TAIL3_2 VSS discharge_leg
xleg3_3 ANODE GATE3 CATH3 VSS discharge_leg
xleg4_1 ANODE GATE1 TAIL4_1 VSS discharge_leg
xleg4_2 ANODE GATE2 TAIL4_2 VSS discharge_leg
xleg4_3 ANODE GATE3 CATH4 VSS discharge_leg

* Add the series resistors of legs 1 and 2
* Every res_high_po is 2.85 um wide, one of the widths that the kit's Magic
* rules can draw (0.35, 0.69, 1.41, 2.85, 5.73 um).
* Leg 1 totals 4.9 kOhm and leg 2 4.2 kOhm with the 1 kOhm leg cell. These values
* keep every step at least 10% under 127.5 uA and the residue under 40 mV with
* the resistors 18% off either way.
xres1_1 TAIL1_1 CATH1 VSS sky130_fd_pr__res_high_po w=2.85 l=32.8
xres1_2 TAIL1_2 CATH1 VSS sky130_fd_pr__res_high_po w=2.85 l=26.6
xres2_1 TAIL2_1 CATH2 VSS sky130_fd_pr__res_high_po w=2.85 l=32.8
xres2_2 TAIL2_2 CATH2 VSS sky130_fd_pr__res_high_po w=2.85 l=26.6
xres3_1 TAIL3_1 CATH3 VSS sky130_fd_pr__res_high_po w=2.85 l=32.8
xres3_2 TAIL3_2 CATH3 VSS sky130_fd_pr__res_high_po w=2.85 l=26.6
xres4_1 TAIL4_1 CATH4 VSS sky130_fd_pr__res_high_po w=2.85 l=32.8
xres4_2 TAIL4_2 CATH4 VSS sky130_fd_pr__res_high_po w=2.85 l=26.6

.ends
