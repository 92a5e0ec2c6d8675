* Pump clock oscillator

.subckt pump_clk rate2 rate1 rate0 out vdd vss

* Set reference current by resistor into NMOS diode
* The current falls at slow corners where the ring at a fixed current runs fast, and rises
* at fast hot corners where it runs slow, so the frequency holds over corners. It holds only
* while the resistor corner follows the MOS corner.
xrref vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=1085 ; about 1 uA at tt, sets 15 MHz at rate 001
xnref1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one leg unit, large because the leg-to-diode match sets the rate-001 spread

* Sum thermometer legs
* Keep the slow leg on at 000 so that the bias is live when the ring starts. Every leg has the
* unit's width, because narrow devices shift their threshold by a different amount at each
* corner. The third leg is longer, so that rate 111 runs near 50 MHz and within the power row.
xleg0 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit leg
xleg1 leg1 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch1 pbias rate1 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, no current limit
xleg2 leg2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=5.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three quarters of a unit
xswitch2 pbias rate2 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Mirror legs into starve gates
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the starve PMOS, to save power
xpcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the diode
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the starve NMOS by length, for the half current

* Hold starve gates against ring kicks
* Without these the first edges after enable pull both gates by about 7 mV for some 50 ns,
* and the first periods run 16% short.
xhold_p pbias vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 460 fF, kick under 1 mV
xhold_n nbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 460 fF

* Gate ring with starved gate
* The ring runs while the output or the keep latch is high. The inner devices are twice
* minimum width, so that their own delay stays small beside the starved edge at the fast
* rate and slow corner.
xps0 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for output resistance
xpa0 ring0 ring4 top0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb0 gate0 out top0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc0 ring0 keep gate0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna0 ring0 ring4 stack0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb0 stack0 out bottom0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc0 stack0 keep bottom0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns0 bottom0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, for output resistance

* Starve four inverters
xps1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1 ring1 ring0 top1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni1 ring1 ring0 bottom1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xps2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi2 ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni2 ring2 ring1 bottom2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xps3 top3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi3 ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni3 ring3 ring2 bottom3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xps4 top4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi4 ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni4 ring4 ring3 bottom4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Square up ring tap
* Tap ring3, which rests low, so that gating the ring never makes a rising clock edge. The
* first inverter is long to limit the crowbar current of the slow ring edges.
xpo1 square ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno1 square ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo2 clock square vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; sharp edge into four divider gates
xno2 clock square vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Divide by two in a single-phase clocked flop
* The ring runs at twice the output rate, and each output phase lasts one whole ring period.
* Out_n is dynamic only while the clock is low in a running ring. Once the ring has stopped,
* the clear PMOS holds it high and every other node is driven by the resting clock.
* Every divider device is minimum size, because each drives one or two gates.
xpd1 sample_top out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 sample clock sample_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 sample out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 precharge clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2 precharge sample precharge_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd3 precharge_foot clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd4 out_n precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd4 out_n clock out_n_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd5 out_n_foot precharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpclear out_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, so the first edge wins while hold still rises
xpout out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both pumps' clock inputs
xnout out out_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; narrower, the NMOS is stronger

* Keep the ring running to the next falling output edge
* Keep is set while rate0 is high and cleared while the output is high, so a rate that
* falls in a low phase lets one more whole pulse out. The ring is therefore gated only just
* after a clock edge that left the output low, when the gate forces ring0 high as the ring
* itself would. Gating at any other phase can leave a partial edge on ring3 that clocks the
* divider into a runt. The long PMOS delays the clear until the output has risen.
xnk1 keep_n rate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnk2 keep_n keep keep_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnk3 keep_stack1 out_n keep_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnk4 keep_stack2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpk1 keep_top rate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, slows the clear
xpk2 keep_n keep keep_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpk3 keep_n out_n keep_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpk4 keep_n hold keep_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpk5 keep keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnk5 keep keep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clear the divider and the latch after a long stop
* Hold falls a few hundred nanoseconds after rate0, long after the last high phase has
* ended, and then holds out_n high and keep low as static levels. It is also the reset at
* power-up, where rate0 is low. Hold rises within a few nanoseconds of rate0.
xpr rate0_n rate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr rate0_n rate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xph hold rate0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; charges the hold node at once
xnh hold rate0_n drain_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnh1 drain_h nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the reference diode's width, half its current
xhold_c hold vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 167 fF, sets the clear delay

* Add wire loads
* The period depends on the charge that the top and bottom nodes hold between edges, so
* their capacitance must stay near these estimates when the ring is drawn.
cw_nref nref vss 2f ; estimated wire
cw_leg1 leg1 vss 1f ; estimated wire
cw_leg2 leg2 vss 1f ; estimated wire
cw_pbias pbias vss 4f ; estimated wire
cw_nbias nbias vss 4f ; estimated wire
cw_top0 top0 vss 1f ; estimated wire
cw_top1 top1 vss 1f ; estimated wire
cw_top2 top2 vss 1f ; estimated wire
cw_top3 top3 vss 1f ; estimated wire
cw_top4 top4 vss 1f ; estimated wire
cw_bottom0 bottom0 vss 1f ; estimated wire
cw_bottom1 bottom1 vss 1f ; estimated wire
cw_bottom2 bottom2 vss 1f ; estimated wire
cw_bottom3 bottom3 vss 1f ; estimated wire
cw_bottom4 bottom4 vss 1f ; estimated wire
cw_stack0 stack0 vss 1f ; estimated wire
cw_gate0 gate0 vss 1f ; estimated wire
cw_ring0 ring0 vss 2f ; estimated wire
cw_ring1 ring1 vss 2f ; estimated wire
cw_ring2 ring2 vss 2f ; estimated wire
cw_ring3 ring3 vss 2f ; estimated wire
cw_ring4 ring4 vss 2f ; estimated wire
cw_square square vss 1f ; estimated wire
cw_clock clock vss 2f ; estimated wire
cw_sample sample vss 1f ; estimated wire
cw_sample_top sample_top vss 1f ; estimated wire
cw_precharge precharge vss 1f ; estimated wire
cw_precharge_foot precharge_foot vss 1f ; estimated wire
cw_out_n out_n vss 2f ; estimated wire
cw_out_n_foot out_n_foot vss 1f ; estimated wire
cw_keep keep vss 2f ; estimated wire
cw_keep_n keep_n vss 1f ; estimated wire
cw_keep_top keep_top vss 1f ; estimated wire
cw_keep_stack1 keep_stack1 vss 1f ; estimated wire
cw_keep_stack2 keep_stack2 vss 1f ; estimated wire
cw_rate0_n rate0_n vss 1f ; estimated wire
cw_drain_h drain_h vss 1f ; estimated wire
cw_hold hold vss 1f ; estimated wire

.ends pump_clk
