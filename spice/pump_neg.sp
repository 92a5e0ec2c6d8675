* Negative well pump

.subckt pump_neg clk en vbb vdd vss

* Arm the enable while the clock is high
* Two latches in turn make the first pulse start a whole low phase after the enable is
* latched, so the park switches that it releases are open before any switch gate moves. An
* inverter and a transmission gate write each latch and a weak keeper holds it, so that no node
* between two series devices floats between writes, where a clock edge would kick it past a
* rail. EN low also resets the arm at once, because the pump clock stops low and would
* otherwise leave the arm's state to the operating point.
xclock_n_p clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the NMOS, equal edges
xclock_n_n clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xarm_pe arm_data en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; with the gate, overpowers the keeper
xarm_ne arm_data en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, half the PMOS
xarm_pc armed_n clock_n arm_data vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; transmission gate, as wide as the inverter it passes
xarm_nc armed_n clk arm_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; its clocks move the latch node in opposite senses
xarm_data_hold arm_data vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, keeps the fast EN edge from kicking it past a rail
xarmed_p armed armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives a keeper and a writer
xarmed_n armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_keep_p armed_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xarm_keep_n armed_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xarm_reset armed_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; overpowers the keeper, agrees with the writer
xarm_hold armed_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, keeps clock kicks within the rails

* Latch the armed enable while the clock is low
* The gated clock therefore passes only whole pulses.
xwrite_pe write_data armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; with the gate, overpowers the keeper
xwrite_ne write_data armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, half the PMOS
xwrite_pc enable_n clk write_data vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; transmission gate, as wide as the inverter it passes
xwrite_nc enable_n clock_n write_data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; its clocks move the latch node in opposite senses
xwrite_data_hold write_data vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, keeps the armed edge from kicking it past a rail
xlatched_p enable_latched enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the keeper and a NOR
xlatched_n enable_latched enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_p enable_n enable_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xkeep_n enable_n enable_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, the writer wins
xlatch_hold enable_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, keeps clock kicks within the rails

* Gate the clock
* An inverter of the enable drives the node between the two PMOS, which in a plain NOR would
* float while the pump is stopped and be kicked past VDD by each clock edge.
xgated_pe gated_top enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; two in series drive two hold stacks
xgated_nt gated_top enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, moves only with the enable
xgated_pc gated clock_n gated_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; as wide as the enable PMOS in series
xgated_nc gated clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xgated_ne gated enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgated_n_p gated_n gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the wide settle PMOS
xgated_n_n gated_n gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Park after the clock has stayed low
* The settle node is charged within a nanosecond of each gated pulse and discharged slowly while
* the gated clock is low. It crosses the park threshold about 100 ns after the last pulse, longer
* than the low phase of the slowest rate and long after the last branch ramp has ended. The
* first pulse of a restart clears park before any switch moves.
xsettle_p settle gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 290 fF in about two nanoseconds
xsettle_n settle gated_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, sets the park delay
xsettle_c settle vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 290 fF, sets the park delay and holds against 60 fF of gate
xpark_p park settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, limits crowbar on the slow ramp
xpark_n park settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_n_p park_n park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, equal edges
xpark_n_n park_n park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Release the park switches with the latched enable
* They close only after park has opened the switches, and open as soon as the enable is
* latched, a whole low phase ahead of the first pulse, so that they never fight a switch gate.
* An inverter of the enable drives the node between the two PMOS, which in a plain NOR would
* float whenever both are off and take the long PMOS's channel charge past VDD.
xrelease_pe release_top enable_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; short, little charge onto its drain as the enable rises
xrelease_nt release_top enable_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xrelease_pp park_switch park_n release_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, a slow close keeps the shifter kick small
xrelease_ns park_switch park_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xrelease_ne park_switch enable_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, opens the switches as the enable latches
xrelease_hold release_top vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, keeps the fast enable edge from kicking it past VDD
xrelease_n_p park_switch_n park_switch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, a slow release keeps the shifter kick small
xrelease_n_n park_switch_n park_switch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, a slow close keeps the shifter kick small

* Order the switches by cross-coupled gates
* Phase 0 closes restore a and transfer b, phase 1 transfer a and restore b. Each phase rises
* only after the other has fallen through two delay inverters, and park holds phase 0 low.
xphase0_pg phase0_top1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; three in series, slow rise
xphase0_pd phase0_top2 delay1 phase0_top1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xphase0_pp phase0 park phase0_top2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xphase0_ng phase0 gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, opens the transfer switch over about a nanosecond
xphase0_nd phase0 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphase0_np phase0 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, opens the transfer switch over about a nanosecond
xphase1_pg phase1_top gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; two in series, slow rise
xphase1_pd phase1 delay0 phase1_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase1_ng phase1 gated_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, opens the transfer switch over about a nanosecond
xphase1_nd phase1 delay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Delay each phase three times
* The first inverter drives a restore coupling capacitor and opens its switch over about 2 ns.
* The long inverters after it start the branch ramps only once the switch edges have passed.
xmiddle0_p middle0 phase0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, opens the restore switch over about 2 ns
xmiddle0_n middle0 phase0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay0_p delay0 middle0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, for delay
xdelay0_n delay0 middle0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half the PMOS width, NMOS is stronger
xend0_p end0 delay0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; shorter, holds its node against the plate kick
xend0_n end0 delay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmiddle1_p middle1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, opens the restore switch over about 2 ns
xmiddle1_n middle1 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1_p delay1 middle1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, for delay
xdelay1_n delay1 middle1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xend1_p end1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xend1_n end1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the ramp controls against plate kicks
* A switch that closes at a deep well moves its held plate by about 0.4 V, and the hold PMOS
* gate would carry a tenth of that below ground on the ramp control.
xdelay0_c delay0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF against 2.5 fF of hold gate
xdelay1_c delay1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Ramp and hold the bottom plate of branch a
* Weak devices ramp the plate over a few nanoseconds, so that a closed switch carries the branch
* charge as a small current. Strong stacks hold the plate at its rail from the clock edge until
* the next ramp starts, so that every switch edge lands on the whole flying capacitor and not on
* the few femtofarads of a floating branch. Park selects the stack of a high plate a.
xramp_na phase_a delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; ramps 44 fF over about 3 ns
xramp_pa phase_a end0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches the NMOS ramp
xhold_low_a1 phase_a gated_n hold_low_a1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, about 2 kohm through three
xhold_low_a2 hold_low_a1 end0 hold_low_a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_low_a3 hold_low_a2 park_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_high_a1 hold_high_a gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong, about 2 kohm through two
xhold_high_a2 hold_high_a park_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_high_a3 phase_a delay1 hold_high_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ramp and hold the bottom plate of branch b
* Park selects the stack of a low plate b.
xramp_nb phase_b delay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; ramps 44 fF over about 3 ns
xramp_pb phase_b end1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches the NMOS ramp
xhold_low_b1 phase_b gated hold_low_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, about 2 kohm through two
xhold_low_b2 phase_b park hold_low_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_low_b3 hold_low_b end1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_high_b1 hold_high_b1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong, about 2 kohm through three
xhold_high_b2 hold_high_b2 delay0 hold_high_b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_high_b3 phase_b park hold_high_b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pump the branches
* Bottom plates face the drivers, so the branch nodes carry only the top plate.
xfly_a phase_a branch_a sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; 44 fF, 5 mV a cycle into 20 pF at -0.45 V
xfly_b phase_b branch_b sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* Couple restore gates below ground
* Each PMOS gate swings from 0 V to about -1.4 V through its own capacitor, and the
* cross-coupled pair puts the idle gate back at 0 V.
xcouple_pa middle0 gate_pa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF against 7 fF of gate
xcouple_pb middle1 gate_pb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrestore_pa gate_pa gate_pb vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_pb gate_pb gate_pa vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tie restore gates to ground while parked
* Both coupling drivers are high while the pump is stopped, so a supply ramp lifts both gates
* together, and the cross-coupled pair, which only pulls a gate up to ground, leaves them there.
* Each gate therefore has its own isolated p-well with an NMOS to VSS. Its gate is pulled to VDD
* while parked and, once the park switches release, to the restore gate itself, so that it stays
* off however far the gate swings below ground. A slow inverter of the park command moves the
* tie gates, because a fast edge kicked them past VDD and below their restore gates at ss_cold.
* Its short switches sit at run and its long always-on devices at the rails, so that no long
* channel fills or empties onto run as a switch moves.
xrun_slow_p run_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, releases within about 4 ns, a whole low phase ahead of the first pulse
xrun_p run park_switch run_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, little charge onto run
xrun_n run park_switch run_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, little charge onto run
xrun_slow_n run_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; always on, weak, the pump is long stopped when it parks
xrun_hold run vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF against the channels of both tie switches, which follow the restore gate
xtie_pa gate_pa tie_pa vss gate_pa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 20 kohm, only holds a resting gate
xtie_pb gate_pb tie_pb vss gate_pb sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtie_up_pa tie_pa run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -1.4 V
xtie_up_pb tie_pb run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtie_down_pa tie_pa run gate_pa gate_pa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; thick, sees VDD above a gate at -1.4 V
xtie_down_pb tie_pb run gate_pb gate_pb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtie_well_pa gate_pa vdd well_junction area=6 perim=10 ; two NMOS with a tap
xtie_well_pb gate_pb vdd well_junction area=6 perim=10

* Couple transfer gates above the well
* Each NMOS gate swings from VBB to about VBB + 1.4 V, so it closes with the same drive at
* any well voltage and opens fully down to the pump's floor.
xcouple_na phase1 gate_na sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF against 11 fF of gate
xcouple_nb phase0 gate_nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrestore_na gate_na gate_nb vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, only tops up
xrestore_nb gate_nb gate_na vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Restore branches to ground
* The n-well sits on VSS, so a branch above ground would forward-bias the drain. A thin-oxide
* PMOS conducts well with its gate at -1.4 V at ss and -40 C, where the thick one barely
* does. No two of its terminals differ by more than the well depth, which the open-circuit
* row keeps within 1.8 V.
xswitch_pa branch_a gate_pa vss vss sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1.7 kohm at ss and -40 C
xswitch_pb branch_b gate_pb vss vss sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Transfer branch charge from the well
* The isolated p-well sits on VBB, the lowest node that stays, and the closed transfer switch
* keeps the falling branch near it.
xswitch_na branch_a gate_na vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 1.5 kohm at ss and -40 C
xswitch_nb branch_b gate_nb vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Shift park command to VBB and VDD
xshift_p park_gate park_switch_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; overpowers the latch NMOS at ss and -40 C
xshift_pn park_gate_n park_switch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; thick, sees VDD - VBB
xshift_n park_gate park_gate_n vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, long
xshift_nn park_gate_n park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the shifter outputs against gate kicks
* Without these the park edge lifts park_gate_n 250 mV above VDD through the gate of the PMOS
* beside it. The capacitor of park_gate returns to VBB, because park_gate is discharged into
* the well as the pump is released, and a capacitor to VSS put its 90 fC into the well there.
xshift_c park_gate vbb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF against about 2 fF of overlap
xshift_cn park_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Park the stopped pump on the well
* The pump stops after a falling clock edge with all four switches open, branch_b on the well
* and branch_a at ground. Weak switches then tie branch_b and both transfer gates to VBB, so
* that no n+ node is left below a well that rises, and hold branch_a at ground, where a rising
* well would otherwise lift it through the transfer switch's junction. The shifter moves
* about 70 fC into the well as it releases, and the parked nodes must follow that step
* until their switches open.
xpark_b branch_b park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 50 kohm, follows the release step
xpark_a branch_a park_gate vss vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as park_b, off with its gate at VBB while pumping
xpark_na gate_na park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_nb gate_nb park_gate vbb vbb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Add wire loads
cw_clock_n clock_n vss 1f ; estimated wire
cw_arm_data arm_data vss 0.5f ; estimated wire
cw_armed_n armed_n vss 1f ; estimated wire
cw_armed armed vss 1f ; estimated wire
cw_write_data write_data vss 0.5f ; estimated wire
cw_enable_n enable_n vss 1f ; estimated wire
cw_enable_latched enable_latched vss 1f ; estimated wire
cw_gated_top gated_top vss 0.5f ; estimated wire
cw_phase0_top1 phase0_top1 vss 0.5f ; estimated wire
cw_phase0_top2 phase0_top2 vss 0.5f ; estimated wire
cw_phase1_top phase1_top vss 0.5f ; estimated wire
cw_gated gated vss 2f ; estimated wire to six gates
cw_gated_n gated_n vss 2f ; estimated wire to six gates
cw_settle settle vss 1f ; estimated wire
cw_park park vss 2f ; estimated wire to five gates
cw_park_n park_n vss 2f ; estimated wire to two gates
cw_release_top release_top vss 0.5f ; estimated wire
cw_park_switch park_switch vss 1f ; estimated wire
cw_park_switch_n park_switch_n vss 1f ; estimated wire
cw_phase0 phase0 vss 2f ; estimated wire
cw_phase1 phase1 vss 2f ; estimated wire
cw_middle0 middle0 vss 2f ; estimated wire
cw_middle1 middle1 vss 2f ; estimated wire
cw_delay0 delay0 vss 2f ; estimated wire
cw_delay1 delay1 vss 2f ; estimated wire
cw_end0 end0 vss 1f ; estimated wire
cw_end1 end1 vss 1f ; estimated wire
cw_hold_low_a1 hold_low_a1 vss 0.5f ; estimated wire
cw_hold_low_a2 hold_low_a2 vss 0.5f ; estimated wire
cw_hold_high_a hold_high_a vss 0.5f ; estimated wire
cw_hold_low_b hold_low_b vss 0.5f ; estimated wire
cw_hold_high_b1 hold_high_b1 vss 0.5f ; estimated wire
cw_hold_high_b2 hold_high_b2 vss 0.5f ; estimated wire
cw_phase_a phase_a vss 2f ; estimated wire
cw_phase_b phase_b vss 2f ; estimated wire
cw_branch_a branch_a vss 3f ; estimated wire
cw_branch_b branch_b vss 3f ; estimated wire
cw_gate_pa gate_pa vss 2f ; estimated wire
cw_gate_pb gate_pb vss 2f ; estimated wire
cw_gate_na gate_na vss 2f ; estimated wire
cw_gate_nb gate_nb vss 2f ; estimated wire
cw_park_gate park_gate vss 2f ; estimated wire to four park gates
cw_park_gate_n park_gate_n vss 1f ; estimated wire
cw_run run vss 1f ; estimated wire to four gates
cw_run_up run_up vss 0.5f ; estimated wire
cw_run_down run_down vss 0.5f ; estimated wire
cw_tie_pa tie_pa vss 0.5f ; estimated wire
cw_tie_pb tie_pb vss 0.5f ; estimated wire

* Model the isolated p-well
xwell vbb vdd well_junction area=70 perim=36 ; transfer, restore, park and latch NMOS with spacing

.ends pump_neg
