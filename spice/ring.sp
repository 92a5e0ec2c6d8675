* Replica critical-path ring

* Stage with three tied inputs
.subckt ring_stage out in vbb vdd vss
* long three-high stack carries the body effect, 0.59 um wide to centre the extracted ring at 128 counts
xntop out in mid2 vbb sky130_fd_pr__nfet_01v8 w=0.59 l=0.35 ad=0.1888 as=0.07375 pd=1.82 ps=0.84
xnmid mid2 in mid1 vbb sky130_fd_pr__nfet_01v8 w=0.59 l=0.35 ad=0.07375 as=0.07375 pd=0.84 ps=0.84
xnbot mid1 in vss vbb sky130_fd_pr__nfet_01v8 w=0.59 l=0.35 ad=0.07375 as=0.1888 pd=0.84 ps=1.82
* parallel pull-ups keep the rising edge under 40% of the period, drawn as three fingers on one diffusion
xpa out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* smallest MIM stands for the replicated fanout
xload out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends ring_stage

* First stage, gated by the enable
.subckt ring_stage_gated out in en vbb vdd vss
* long three-high stack carries the body effect, 0.59 um wide to centre the extracted ring at 128 counts
xntop out in mid2 vbb sky130_fd_pr__nfet_01v8 w=0.59 l=0.35 ad=0.1888 as=0.07375 pd=1.82 ps=0.84
xnmid mid2 in mid1 vbb sky130_fd_pr__nfet_01v8 w=0.59 l=0.35 ad=0.07375 as=0.07375 pd=0.84 ps=0.84
xnbot mid1 en vss vbb sky130_fd_pr__nfet_01v8 w=0.59 l=0.35 ad=0.07375 as=0.1888 pd=0.84 ps=1.82
* parallel pull-ups keep the rising edge under 40% of the period, drawn as three fingers on one diffusion
xpa out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc out en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* smallest MIM stands for the replicated fanout
xload out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends ring_stage_gated

.subckt ring en out vbb vdd vss

* Close the loop through the gated stage
xs1 n1 out en vbb vdd vss ring_stage_gated
xs2 n2 n1 vbb vdd vss ring_stage
xs3 n3 n2 vbb vdd vss ring_stage
xs4 n4 n3 vbb vdd vss ring_stage
xs5 n5 n4 vbb vdd vss ring_stage
xs6 n6 n5 vbb vdd vss ring_stage
xs7 n7 n6 vbb vdd vss ring_stage
xs8 n8 n7 vbb vdd vss ring_stage
xs9 n9 n8 vbb vdd vss ring_stage
xs10 n10 n9 vbb vdd vss ring_stage
xs11 n11 n10 vbb vdd vss ring_stage
xs12 n12 n11 vbb vdd vss ring_stage
xs13 out n12 vbb vdd vss ring_stage

* Dummy stages at both ends of both rows keep every live stage's surroundings alike
xdummy1 dummy1 vss vbb vdd vss ring_stage
xdummy2 dummy2 vss vbb vdd vss ring_stage
xdummy3 dummy3 vss vbb vdd vss ring_stage
xdummy4 dummy4 vss vbb vdd vss ring_stage

.ends ring
