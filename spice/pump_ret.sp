* Return pump and zero clamp

.subckt pump_ret clk en clamp vbb vdd vss

* Invert the clock
xclock_p clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, slow edges into 12 fF of load and, through the clock gate, 12 fF of drive b gates
xclock_n clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclock_load clock_n vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12 fF, holds clock_n within 100 mV of the rails while its pulse gate is shut
cw_clock_n clock_n vss 1f ; estimated wire

* Arm the enable while the clock is high
* A clocked inverter writes each latch and a weak keeper holds it. EN low also clears both
* latches in either phase, so that the stopped pump holds no state that a level does not set,
* even with the clock at rest. A stop therefore ends the pulse under way early, and the ties
* below close only after both drives are high again.
xarm_pc arm_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; overpowers the keeper
xarm_pe armed_n en arm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarm_ne armed_n en arm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; overpowers the keeper
xarm_nc arm_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_clear armed_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; overpowers the keeper
xarmed_p armed armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives a keeper and a writer
xarmed_n armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_keep_p armed_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xarm_keep_n armed_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer and the clear win
cw_arm_p arm_p vss 0.5f ; estimated wire
cw_arm_n arm_n vss 0.5f ; estimated wire
cw_armed_n armed_n vss 1f ; estimated wire
cw_armed armed vss 1f ; estimated wire

* Latch the armed enable while the clock is low
* The enable changes only just after a falling clock edge, so it is settled before the rising
* edge that starts drive a, and its rise starts the first pulse of drive b, which has no drive
* a pulse to wait for.
xwrite_pc write_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; overpowers the keeper
xwrite_pe enable_n armed write_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwrite_ne enable_n armed write_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; overpowers the keeper
xwrite_nc write_n clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_p enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives a keeper, an inverter and two gate NMOS
xenable_n enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; short, shuts the gates' NMOS within an inverter delay of a stop
xkeep_p enable_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xkeep_n enable_n enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xenable_clear enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; overpowers the keeper
cw_write_p write_p vss 0.5f ; estimated wire
cw_write_n write_n vss 0.5f ; estimated wire
cw_enable_n enable_n vss 1f ; estimated wire
cw_enable enable vss 3f ; estimated wire to both clock gates
xenable_hold enable vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12 fF, holds enable against the keepers' coupling as the clear lifts enable_n

* Open the clock gates slowly and shut them at once
* enable_b drives the PMOS of both clock gates. It falls over a few nanoseconds after the
* enable rises, so that the first pulse of drive b starts slowly, as a fast start kicked drive
* b above VDD and its coupled gates above ground. EN low lifts it at once, together with the
* latches' clear, so that no clock edge just after a stop passes a short pulse.
xenable_bp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the clear below lifts enable_b at a stop
xenable_b_clear enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as fast as the latch's clear
xenable_bn enable_b enable enable_b_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, little charge onto enable_b
xenable_slow_n enable_b_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, weak, sets the opening
xenable_b_hold enable_b vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; 16 fF, sets the opening and holds enable_b against the gates' edges
cw_enable_b enable_b vss 1f ; estimated wire
cw_enable_b_down enable_b_down vss 0.5f ; estimated wire

* Gate the clock into each drive
* Each pulse input follows its phase of the clock through a transmission gate while the pump
* runs, and a hold device pulls it low while it is stopped. A stop thus cuts a pulse under way
* through the one stack device that the clock drives, and no node of the gate is left floating
* between two devices that a stop and a clock edge turn off together. The hold device ends a
* cut pulse no faster than a clock edge ends a whole one, since a fast edge couples the drive
* below ground through its own stack.
xpass_an clk enable pulse_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, passes little of a clock edge as the enable falls
xpass_ap clk enable_b pulse_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; short, carries the pulse edges into 12 fF of drive gates
xhold_a pulse_a enable_n hold_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, little charge onto the pulse
xhold_slow_a hold_a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, weak, a cut pulse falls no faster than a clocked one
cw_pulse_a pulse_a vss 1f ; estimated wire
cw_hold_a hold_a vss 0.5f ; estimated wire

xpass_bn clock_n enable pulse_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as for drive a
xpass_bp clock_n enable_b pulse_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as for drive a
xhold_b pulse_b enable_n hold_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as for drive a
xhold_slow_b hold_b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as for drive a
cw_pulse_b pulse_b vss 1f ; estimated wire
cw_hold_b hold_b vss 0.5f ; estimated wire

* Drive the switches
* A drive is low while its pulse input is high and the other drive has been high for one
* delay, so a stopped pump holds both drives high and every switch open. Drive a closes
* restore switch a and transfer switch b, drive b closes restore switch b and transfer switch
* a.
xdrive_a1 drive_pa pulse_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; rises in about 1.3 ns into 110 fF
xdrive_a3 drive_pa late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xdrive_a4 drive_pa late_b stack_a1 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 ad=0.32 as=0.32 pd=2.82 ps=2.82 ; two in series fall as fast as three of 1.68 um did
xdrive_a6 stack_a1 pulse_a vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 ad=0.32 as=0.32 pd=2.82 ps=2.82
cw_drive_pa drive_pa vss 3f ; estimated wire
cw_deep_a drive_pa vss 5f ; estimated deep n-well of the tie wells of gate_pa and gate_tb

xdrive_b1 drive_pb pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; as drive a
xdrive_b3 drive_pb late_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xdrive_b4 drive_pb late_a stack_b1 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 ad=0.32 as=0.32 pd=2.82 ps=2.82
xdrive_b6 stack_b1 pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 ad=0.32 as=0.32 pd=2.82 ps=2.82
cw_drive_pb drive_pb vss 3f ; estimated wire
cw_deep_b drive_pb vss 5f ; estimated deep n-well of the tie wells of gate_pb and gate_ta

* Delay each drive into the other
* The first inverter also drives the n-well of its own branch's transfer switch, so it is
* short and holds that n-well against the gate's kicks. The long PMOS of the second adds to
* the gap, so that a restore and a transfer switch of one branch never conduct at once, and
* its short NMOS blocks the other drive at once.
xwell_pa nwell_a drive_pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; raises the n-well within 0.3 ns
xwell_na nwell_a drive_pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds it within mV of ground
cw_nwell_a nwell_a vss 3f ; estimated wire and the n-well of transfer switch a
xlate_pa late_a nwell_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, adds about 0.4 ns to the gap
xlate_na late_a nwell_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_late_a late_a vss 1f ; estimated wire

xwell_pb nwell_b drive_pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as for drive a
xwell_nb nwell_b drive_pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_nwell_b nwell_b vss 3f ; estimated wire and the n-well of transfer switch b
xlate_pb late_b nwell_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate_nb late_b nwell_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_late_b late_b vss 1f ; estimated wire

* Couple restore gates below ground
xcouple_pa drive_pa gate_pa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF against 8 fF of gate and 4 fF of tie, for drive at ss_cold
xcouple_pb drive_pb gate_pb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrestore_pa gate_pa gate_pb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_pb gate_pb gate_pa vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_gate_pa gate_pa vss 1f ; estimated wire
cw_gate_pb gate_pb vss 1f ; estimated wire

* Tie restore gates to ground while stopped
* Both drives are high while the pump is stopped, so a supply ramp lifts every coupled gate,
* and the cross-coupled pairs, which pull a gate only toward its rest level, leave it there.
* Each restore and transfer gate therefore has an isolated p-well of its own with a thick NMOS
* to VSS. Its gate sits at VDD while the pump is stopped and is switched onto the coupled gate
* itself while the pump runs, so that it stays off however far the gate swings. The deep
* n-well of each tie well sits on the drive that couples its gate, so that the well adds to
* the coupling where a deep n-well on VDD would load the gate.
xtie_pa gate_pa tie_pa vss gate_pa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak at VDD, only holds a resting gate
xtie_up_pa tie_pa run tie_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_down_pa tie_pa run gate_pa gate_pa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_dummy_pa gate_pa stop gate_pa gate_pa sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; sized in a bench of one tie to cancel the release kick
xtie_well_pa gate_pa drive_pa well_junction area=9 perim=12 ; three NMOS with a tap
cw_tie_pa tie_pa vss 0.5f ; estimated wire
xtie_pb gate_pb tie_pb vss gate_pb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak at VDD, only holds a resting gate
xtie_up_pb tie_pb run tie_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_down_pb tie_pb run gate_pb gate_pb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_dummy_pb gate_pb stop gate_pb gate_pb sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; sized in a bench of one tie to cancel the release kick
xtie_well_pb gate_pb drive_pb well_junction area=9 perim=12 ; three NMOS with a tap
cw_tie_pb tie_pb vss 0.5f ; estimated wire

* Release the ties a half clock period ahead of the first pulse
* run follows the arm latch, which is set while the clock is high, one half period before the
* enable starts drive b. It rises within a few nanoseconds and falls more slowly, so that the
* ties close only after a stopped drive is high again. Each follower switch closes before its
* tie-up opens, and the tie-ups share one long supply device, so that the overlap passes
* almost no charge from VDD into a gate. The driver's short switches sit at run and its long
* always-on devices at the rails.
xrun_slow_p run_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; always on, its channel holds run_up as xrun_p opens
xrun_p run armed_n run_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, little charge onto run
xrun_n run armed_n run_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, little charge onto run
xrun_slow_n run_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, weak, closes the ties after the drives rise
xrun_hold run vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF against the gates of eight switches
cw_run run vss 1f ; estimated wire
xtie_limit tie_supply vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, weak, limits what the tie-ups pass while the followers close
xtie_supply_hold tie_supply vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, without it the opening tie-ups lift tie_supply 120 mV above VDD
cw_tie_supply tie_supply vss 1f ; estimated wire

* Cancel the follower switches' charge
* A closing follower switch draws its channel from the gate, and the tie gate's charge runs
* into it, which left a released gate up to 90 mV above ground at ff_hot. A dummy NMOS on each
* gate, on while the pump is stopped, gives that charge back as stop falls with run rising. stop
* has a low threshold and rises slowly, so that the dummies turn on again only after the ties
* hold.
xstop_slow_p stop_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, weak
xstop_p stop run stop_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xstop_n stop run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; wide, low threshold, falls with the followers closing
xstop_hold stop vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, holds stop against the edges of run
cw_stop stop vss 1f ; estimated wire

* Couple transfer gates below the well
* Each gate of the running pump rests at VBB and falls about 1.45 V below it. The PMOS channel
* charge leaves the well slightly more negative each cycle, where an NMOS switch would lift it
* above ground. A stopped pump ties both gates to ground, and the cross-coupled pair takes
* each back to VBB within the first cycles.
xcouple_ta drive_pb gate_ta sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF against 6 fF of gate and 4 fF of tie, for full drive at -1 V, more lifts the slow step at tt past the loop budget
xcouple_tb drive_pa gate_tb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrestore_ta gate_ta gate_tb vbb vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_tb gate_tb gate_ta vbb vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_gate_ta gate_ta vss 1f ; estimated wire
cw_gate_tb gate_tb vss 1f ; estimated wire

* Tie transfer gates to ground while stopped
xtie_ta gate_ta tie_ta vss gate_ta sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak at VDD, only holds a resting gate
xtie_up_ta tie_ta run tie_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_down_ta tie_ta run gate_ta gate_ta sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_dummy_ta gate_ta stop gate_ta gate_ta sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; sized in a bench of one tie to cancel the release kick
xtie_well_ta gate_ta drive_pb well_junction area=9 perim=12 ; three NMOS with a tap
cw_tie_ta tie_ta vss 0.5f ; estimated wire
xtie_tb gate_tb tie_tb vss gate_tb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak at VDD, only holds a resting gate
xtie_up_tb tie_tb run tie_supply vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_down_tb tie_tb run gate_tb gate_tb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -2.5 V
xtie_dummy_tb gate_tb stop gate_tb gate_tb sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; sized in a bench of one tie to cancel the release kick
xtie_well_tb gate_tb drive_pa well_junction area=9 perim=12 ; three NMOS with a tap
cw_tie_tb tie_tb vss 0.5f ; estimated wire

* Share branch capacitors with the well
* Each branch takes C x VBB from the well once a cycle, 2 x 131 fF into 20 pF or 1.3% of
* VBB a cycle, and can never carry the well above ground.
xshare_a share_a vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 ; 131 fF, centres the step between the capacitor corners
xshare_b share_b vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
cw_share_a share_a vss 2f ; estimated wire
cw_share_b share_b vss 2f ; estimated wire
xswitch_pa share_a gate_pa vss vss sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; restores to within 20 mV at ss_cold
xswitch_pb share_b gate_pb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Raise each transfer n-well while its branch restores
* An idle transfer gate rests at VBB while its share node sits restored at 0 V, so at deep
* bias an n-well on VSS would leave the idle switch near threshold and let ground flow into
* the well for the whole restore. Each transfer PMOS therefore sits in its own n-well on the
* complement of its restore drive, at VDD while its branch restores, which adds about
* 0.45 V of threshold, and back at VSS before it shares. No p+ terminal is ever
* above its n-well, and the stopped pump rests with both n-wells at VSS.
xswitch_ta share_a gate_ta vbb nwell_a sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 ns into 128 fF at -1 V
xswitch_tb share_b gate_tb vbb nwell_b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Shift clamp command to VBB and VDD
* The latch toggles once a calibration and holds the clamp gate at VBB while open.
xclamp_p clamp_n clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives one shifter gate
xclamp_n clamp_n clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_clamp_n clamp_n vss 1f ; estimated wire
xshift_p clamp_gate clamp_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the latch NMOS
xshift_pn clamp_gate_n clamp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; thick, sees VDD - VBB
xshift_n clamp_gate clamp_gate_n vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, long
xshift_nn clamp_gate_n clamp_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the shifter outputs against gate kicks
* Without these the opening clamp lifts clamp_gate about 390 mV above VDD through the gate of
* the PMOS beside it, before the weak NMOS pulls it down.
xshift_c clamp_gate vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 70 fF against about 2 fF of overlap, 32 fF left 110 mV at ff_hot
xshift_nc clamp_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Short the well to ground
xclamp vss clamp_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; -1.0 V within 10 mV in about 190 ns

* Model the isolated p-well
xwell vbb vdd well_junction area=80 perim=36 ; clamp and latch NMOS

.ends pump_ret
