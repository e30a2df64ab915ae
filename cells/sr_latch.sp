.subckt sr_latch s_n r_n q qb vdd vss

* Set and reset drive the lower nfet of each stack to keep their load independent of the held state.
* With the inputs on the upper nfets the sampler showed 3 mV of hysteresis.

* SET NAND
Xset_p q s_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W=2 gave 1.2 mV of hysteresis
Xhold_qp q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holding only
Xset_n set s_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches the pfet input load
Xhold_qn q qb set vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls q low on a reset

* RESET NAND
Xreset_p qb r_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W=2 gave 1.2 mV of hysteresis
Xhold_qbp qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holding only
Xreset_n reset r_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches the pfet input load
Xhold_qbn qb q reset vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls qb low on a set

Cw_q q vss 1f   $ 8 um of m1
Cw_qb qb vss 1f   $ 8 um of m1
Cw_set set vss 0.2f   $ 1.5 um inside the stack
Cw_reset reset vss 0.2f   $ 1.5 um inside the stack
.ends
