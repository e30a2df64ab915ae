.subckt chop_switch a b swap out_a out_b vdd vss

* SWAP INVERTER
* Sized at three times 0.84 and 0.42 um to keep swapb close behind swap. While swapb lags, the swap edge
* couples into a and b alone, and with the stronger gates below that lifted the kick on ref over 1 mV at ff.
Xpi swapb swap vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xni swapb swap vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* STRAIGHT PATHS
* Both halves are low-threshold. With standard devices every gate near vdd/2 sat at threshold at ss,
* 1.71 V and -40 C (40 kohm), and the standard pfet barely conducts from 0.8 to 1.1 V there.
Xna out_a swapb a vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4.4 kohm at vdd/2 cold and slow, W=3 lifts the kick over 1 mV at ff
Xpa out_a swap a vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shortest lvt pfet, holds 0.9 to 1.1 V under 9 kohm cold
Xnb out_b swapb b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb out_b swap b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CROSSED PATHS
Xnc out_b swap a vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc out_b swapb a vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnd out_a swap b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd out_a swapb b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_swapb swapb vss 2f   $ 15 um of li1 and met1 to four gates
Cw_out_a out_a vss 3f   $ 20 um of met1 to the comparator
Cw_out_b out_b vss 3f
.ends
