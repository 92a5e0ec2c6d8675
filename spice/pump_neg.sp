* Negative well pump

.subckt pump_neg clk en vbb vdd vss

* Delay enable for ordered start and stop
* The switches go live a few nanoseconds after EN rises, once the park devices are off, and
* the clock starts with them. They are released about 35 ns at tt after the gated chain has
* fallen quiet, so that the last branch ramp ends under closed switches at any rate and at
* any phase of the clock when EN falls.
xidle en phase0 phase2 vss vss vdd vdd idle sky130_fd_sc_hd__nor3_1
xhold_p enable_slow idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; rises in a few ns
xhold_n enable_slow idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, falls in about 35 ns
xhold_c enable_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF, sets the stop delay
xenable_late enable_slow vss vss vdd vdd enable_late sky130_fd_sc_hd__buf_1
xenable_clock en enable_late vss vss vdd vdd enable_clock sky130_fd_sc_hd__and2_1
xpark en enable_late vss vss vdd vdd park sky130_fd_sc_hd__nor2_1
xpark_n park vss vss vdd vdd park_n sky130_fd_sc_hd__inv_1

* Start with the first clock pulse
* The stopped pump rests as after a rising clock edge, with branch_a on the well. Branch_a's
* transfer switch therefore closes only after the first pulse, as in steady pumping, and
* never while branch_a still sits on the well.
xstarted phase1 vdd enable_late vss vss vdd vdd started started_n sky130_fd_sc_hd__dfrbp_1

* Gate the clock and tap it twice
* The kit's clock gate takes the enable only while the clock is low, so no pulse is ever
* shorter than a branch ramp.
xgate clk enable_clock vss vss vdd vdd phase0 sky130_fd_sc_hd__dlclkp_1
xdelay1a phase0 vss vss vdd vdd phase0d sky130_fd_sc_hd__dlygate4sd3_1
xdelay1b phase0d vss vss vdd vdd phase1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2a phase1 vss vss vdd vdd phase1d sky130_fd_sc_hd__dlygate4sd3_1
xdelay2b phase1d vss vss vdd vdd phase2 sky130_fd_sc_hd__dlygate4sd3_1
xphase2_n phase2 vss vss vdd vdd phase2_n sky130_fd_sc_hd__inv_1

* Order the switches around each branch edge
* A switch closes one delay before its branch moves and opens one delay after the branch
* settles. The transfer switch of a branch and its restore switch never overlap.
xrestore_a_n phase0 phase1 enable_late vss vss vdd vdd restore_a_n sky130_fd_sc_hd__nand3_1
xtransfer_b restore_a_n vss vss vdd vdd transfer_b sky130_fd_sc_hd__inv_1
xtransfer_a phase0 phase1 started_n vss vss vdd vdd transfer_a sky130_fd_sc_hd__nor3_1
xrestore_b_n transfer_a vss vss vdd vdd restore_b_n sky130_fd_sc_hd__inv_1

* Slow the switch gate edges
* A gate that falls in about a nanosecond lets the channel charge drain into the well
* instead of kicking the branch. Each drive is the complement of the one beside it.
xslow_pna drive_na restore_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; about 1 ns into 65 fF
xslow_nna drive_na restore_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half width, NMOS is stronger
xslow_pnb drive_nb restore_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xslow_nnb drive_nb restore_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_ppa drive_pa transfer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xslow_npa drive_pa transfer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_ppb drive_pb transfer_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xslow_npb drive_pb transfer_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Couple restore gates below ground
* Each PMOS gate swings from 0 V to about -1.4 V through its own capacitor, and the
* cross-coupled pair puts the idle gate back at 0 V.
xcouple_pa drive_pa gate_pa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF against 13 fF of gate
xcouple_pb drive_pb gate_pb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrestore_pa gate_pa gate_pb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_pb gate_pb gate_pa vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_gate_pa gate_pa vss 2f
cw_gate_pb gate_pb vss 2f

* Couple transfer gates above the well
* Each NMOS gate swings from VBB to about VBB + 1.4 V, so it closes with the same drive at
* any well voltage and opens fully down to the pump's floor.
xcouple_na drive_na gate_na sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF against 13 fF of gate
xcouple_nb drive_nb gate_nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrestore_na gate_na gate_nb vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_nb gate_nb gate_na vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_gate_na gate_na vss 2f
cw_gate_nb gate_nb vss 2f

* Drive flying capacitors with slow edges
* Long devices stretch each branch edge over most of a half period, so that the closed
* switch carries the branch charge as a current of about 13 uA.
xdrive_pa phase_a phase2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; ramps 57 fF over about 8 ns
xdrive_na phase_a phase2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; three times longer to match the PMOS
xdrive_pb phase_b phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrive_nb phase_b phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pump the branches
* Bottom plates face the drivers, so the branch nodes carry only the top plate.
xfly_a phase_a branch_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; 57 fF, 6 mV a cycle into 20 pF at -0.45 V
xfly_b phase_b branch_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
cw_branch_a branch_a vss 3f
cw_branch_b branch_b vss 3f

* Cancel switch gate kicks
* Every switch edge kicks the floating branch the wrong way through its gate. The opposite
* edge of a complementary control line, through a small capacitor, takes that charge back.
xcancel_aa drive_pb branch_a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 ; 3 fF, best of 2, 3 and 4.5 fF in the pump bench
xcancel_ab drive_nb branch_a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcancel_ba drive_pa branch_b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcancel_bb drive_na branch_b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* Restore branches to ground
* The n-well sits on VSS, so a branch above ground would forward-bias the drain.
xswitch_pa branch_a gate_pa vss vss sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for a small drop at the ramp current
xswitch_pb branch_b gate_pb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Transfer branch charge from the well
* The isolated p-well sits on VBB, the lowest node that stays, and the closed transfer switch
* keeps the falling branch near it. Gate kicks at the switch edges still reach 0.2 V.
xswitch_na branch_a gate_na vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as wide as the restore switch
xswitch_nb branch_b gate_nb vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Shift park command to VBB and VDD
* The latch toggles at each start and stop and is static in between, so the parked nodes
* follow the well however fast it moves.
xshift_p park_gate park_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the latch NMOS
xshift_pn park_gate_n park vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; thick, sees VDD - VBB
xshift_n park_gate park_gate_n vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, long
xshift_nn park_gate_n park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Park the stopped pump on the well
* The pump stops with the clock low and all four switches open, branch_a on the well and
* branch_b near ground. Weak switches then tie branch_a and both transfer gates to VBB, so
* that no n+ node is left below a well that rises. Branch_b is left alone, because a branch_b
* parked on the well takes a kick below it at the first pulse after the next start.
xpark_a branch_a park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 100 kohm, follows 3 mV/ns
xpark_na gate_na park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_nb gate_nb park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_park_gate park_gate vss 2f ; estimated wire to three park gates
cw_park_gate_n park_gate_n vss 1f ; estimated wire

* Model the isolated p-well
xwell vbb vdd well_junction area=70 perim=36 ; transfer, restore, park and latch NMOS with spacing

.ends pump_neg
