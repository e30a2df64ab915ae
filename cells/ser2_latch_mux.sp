.subckt ser2_latch_mux d0 d1 ck q vdd vss

* LOCAL CLOCK
Xicp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ckb, eight clock gates
Xicn ckb ck vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ ckb, eight clock gates

* D0 LATCH, OPEN WHILE CK IS HIGH
Xl0p1 l0a d0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ input stage, 95 ps setup at tt
Xl0p2 s0 ckb l0a vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ input stage
Xl0n2 s0 ck l0b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xl0n1 l0b d0 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xl0qp q0 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ keeper drive only
Xl0qn q0 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper drive only
Xl0fp1 l0c q0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl0fp2 s0 ck l0c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl0fn2 s0 ckb l0e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl0fn1 l0e q0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* D1 LATCH, OPEN WHILE CK IS HIGH
Xl1p1 l1a d1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ input stage
Xl1p2 s1 ckb l1a vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ input stage
Xl1n2 s1 ck l1b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xl1n1 l1b d1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xl1qp q1 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the second latch
Xl1qn q1 s1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drives the second latch
Xl1fp1 l1c q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl1fp2 s1 ck l1c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl1fn2 s1 ckb l1e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl1fn1 l1e q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* D1 SECOND LATCH, OPEN WHILE CK IS LOW
Xl2p1 l2a q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ input stage
Xl2p2 s2 ck l2a vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ input stage
Xl2n2 s2 ckb l2b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xl2n1 l2b q1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xl2qp q2 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ keeper drive only
Xl2qn q2 s2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper drive only
Xl2fp1 l2c q2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl2fp2 s2 ckb l2c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl2fn2 s2 ck l2e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xl2fn1 l2e q2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* OUTPUT MUX
* Both legs read the inverted storage nodes, so q carries d0 while ck is low and d1 while
* ck is high without an output inverter.
Xm0p1 m0a s0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ d0 leg, next stage and 12 um
Xm0p2 q ck m0a vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ d0 leg
Xm0n2 q ckb m0b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ d0 leg
Xm0n1 m0b s0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ d0 leg
Xm1p1 m1a s2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ d1 leg, as d0 leg
Xm1p2 q ckb m1a vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ d1 leg
Xm1n2 q ck m1b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ d1 leg
Xm1n1 m1b s2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ d1 leg

* WIRES
Cw_ckb ckb vss 2f   $ 15 um of m1 over three latches
Cw_l0a l0a vss 0.1f   $ stack node, contact only
Cw_l0b l0b vss 0.1f   $ stack node, contact only
Cw_l0c l0c vss 0.1f   $ stack node, contact only
Cw_l0e l0e vss 0.1f   $ stack node, contact only
Cw_s0 s0 vss 0.5f   $ 4 um of m1
Cw_q0 q0 vss 0.5f   $ 4 um of m1
Cw_l1a l1a vss 0.1f   $ stack node, contact only
Cw_l1b l1b vss 0.1f   $ stack node, contact only
Cw_l1c l1c vss 0.1f   $ stack node, contact only
Cw_l1e l1e vss 0.1f   $ stack node, contact only
Cw_s1 s1 vss 0.5f   $ 4 um of m1
Cw_q1 q1 vss 1f   $ 8 um of m1
Cw_l2a l2a vss 0.1f   $ stack node, contact only
Cw_l2b l2b vss 0.1f   $ stack node, contact only
Cw_l2c l2c vss 0.1f   $ stack node, contact only
Cw_l2e l2e vss 0.1f   $ stack node, contact only
Cw_s2 s2 vss 0.5f   $ 4 um of m1
Cw_q2 q2 vss 0.5f   $ 4 um of m1
Cw_m0a m0a vss 0.1f   $ stack node, contact only
Cw_m0b m0b vss 0.1f   $ stack node, contact only
Cw_m1a m1a vss 0.1f   $ stack node, contact only
Cw_m1b m1b vss 0.1f   $ stack node, contact only
Cw_q q vss 1.5f   $ 12 um of m1 to the cell edge
.ends
