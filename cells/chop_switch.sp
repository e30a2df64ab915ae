.subckt chop_switch a b swap out_a out_b vdd vss

* SWAP INVERTER
Xpi swapb swap vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static select, 4 gate loads
Xni swapb swap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRAIGHT PATHS
Xna out_a swapb a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ron under 10 kohm at ss, settling under 2 ns into 13 fF
Xpa out_a swap a vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb out_b swapb b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb out_b swap b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CROSSED PATHS
Xnc out_b swap a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc out_b swapb a vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnd out_a swap b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd out_a swapb b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_swapb swapb vss 2f   $ 15 um of li1 and met1 to four gates
Cw_out_a out_a vss 3f   $ 20 um of met1 to the comparator
Cw_out_b out_b vss 3f
.ends
