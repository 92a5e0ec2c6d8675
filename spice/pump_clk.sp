* Pump clock oscillator

.subckt pump_clk rate2 rate1 rate0 out vdd vss

* Set reference current by resistor into NMOS diode
* The current falls at slow corners where the ring at a fixed current runs fast, and rises
* at fast hot corners where it runs slow, so the frequency holds over corners.
xrref vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=695 ; 1.7 uA at tt
xnref1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit mirror device
xnref2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sum thermometer legs
* Keep the slow leg on at 000 so that the bias is live when the ring starts. Every leg is one
* unit device, because narrow devices shift their threshold by a different amount at each corner.
xleg0 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg1 leg1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch1 pbias rate1 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, no current limit
xleg2 leg2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch2 pbias rate2 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Mirror legs into starve gates
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as starve PMOS
xpcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as starve NMOS

* Gate ring with starved NAND
xps0 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for output resistance
xpa0 ring0 ring4 top0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, for low load
xpb0 ring0 rate0 top0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna0 ring0 ring4 stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb0 stack0 rate0 bottom0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns0 bottom0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, for output resistance

* Starve four inverters
xps1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1 ring1 ring0 top1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni1 ring1 ring0 bottom1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xps2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi2 ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni2 ring2 ring1 bottom2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xps3 top3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi3 ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni3 ring3 ring2 bottom3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xps4 top4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi4 ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni4 ring4 ring3 bottom4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Square up output
* Tap ring3, which is low at 000, so that the output rests low. The first inverter is long
* to limit the crowbar current of the slow ring edges.
xpo1 square ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno1 square ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo2 out square vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives two NAND inputs and wire
xno2 out square vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
cw_ring0 ring0 vss 2f ; estimated wire
cw_ring1 ring1 vss 2f ; estimated wire
cw_ring2 ring2 vss 2f ; estimated wire
cw_ring3 ring3 vss 2f ; estimated wire
cw_ring4 ring4 vss 2f ; estimated wire
cw_square square vss 1f ; estimated wire

.ends pump_clk
