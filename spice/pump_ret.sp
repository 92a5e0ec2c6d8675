* Return pump and zero clamp

.subckt pump_ret clk en clamp vbb vdd vss

* Gate the clock and tap it once
xenable_n en vss vss vdd vdd enable_n sky130_fd_sc_hd__inv_1
xgate clk en vss vss vdd vdd phase0 sky130_fd_sc_hd__and2_1
xdelay1a phase0 vss vss vdd vdd phase0d sky130_fd_sc_hd__dlygate4sd3_1
xdelay1b phase0d vss vss vdd vdd phase1 sky130_fd_sc_hd__dlygate4sd3_1

* Order the switches of both branches
* Branch a shares with the well while the clock is low and branch b while it is high. A
* transfer switch and the restore switch of the same branch never overlap.
xrestore_a_n phase0 phase1 vss vss vdd vdd restore_a_n sky130_fd_sc_hd__nand2_1
xtransfer_b restore_a_n vss vss vdd vdd transfer_b sky130_fd_sc_hd__inv_1
xtransfer_a phase0 phase1 enable_n vss vss vdd vdd transfer_a sky130_fd_sc_hd__nor3_1
xrestore_b_n transfer_a vss vss vdd vdd restore_b_n sky130_fd_sc_hd__inv_1

* Slow the switch gate edges
* The restore gate of one branch and the transfer gate of the other share a drive.
xslow_ppa drive_pa transfer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives two small gate capacitors
xslow_npa drive_pa transfer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_ppb drive_pb transfer_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_npb drive_pb transfer_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Couple restore gates below ground
xcouple_pa drive_pa gate_pa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF against 5 fF of gate
xcouple_pb drive_pb gate_pb sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrestore_pa gate_pa gate_pb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_pb gate_pb gate_pa vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_gate_pa gate_pa vss 1f
cw_gate_pb gate_pb vss 1f

* Couple transfer gates below the well
* The transfer switches are PMOS with their n-well on VSS. Their channel charge leaves
* the well slightly more negative each cycle, where an NMOS switch would push it above
* ground near zero bias. Each gate rests at VBB and falls about 1.45 V below it.
xcouple_ta drive_pb gate_ta sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF against 6 fF of gate, for full drive at -1 V
xcouple_tb drive_pa gate_tb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrestore_ta gate_ta gate_tb vbb vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_tb gate_tb gate_ta vbb vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_gate_ta gate_ta vss 1f
cw_gate_tb gate_tb vss 1f

* Share branch capacitors with the well
* Each branch takes C x VBB from the well once a cycle, 2 x 128 fF into 20 pF or 1.3% of
* VBB a cycle, and can never carry the well above ground.
xshare_a share_a vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF
xshare_b share_b vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
cw_share_a share_a vss 2f
cw_share_b share_b vss 2f
xswitch_pa share_a gate_pa vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 ns into 128 fF
xswitch_pb share_b gate_pb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_ta share_a gate_ta vbb vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, for little channel charge
xswitch_tb share_b gate_tb vbb vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Shift clamp command to VBB and VDD
* The latch toggles once a calibration and holds the clamp gate at VBB while open.
xclamp_n clamp vss vss vdd vdd clamp_n sky130_fd_sc_hd__inv_1
xshift_p clamp_gate clamp_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the latch NMOS
xshift_pn clamp_gate_n clamp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; thick, sees VDD - VBB
xshift_n clamp_gate clamp_gate_n vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, long
xshift_nn clamp_gate_n clamp_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Short the well to ground
xclamp vss clamp_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; -1.0 V within 10 mV in about 190 ns

* Model the isolated p-well
xwell vbb vdd well_junction area=80 perim=36 ; clamp and latch NMOS

.ends pump_ret
