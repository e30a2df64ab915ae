.subckt strongarm inp inn clk outp outn vdd vss

* Two-finger devices carry shared-diffusion junctions, drain in the middle.

* TAIL
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 206 ps clk to outn at ss for 10 mV

* INPUT PAIR
Xpair_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 W=10 L=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ 1.9 mV Vt sigma
Xpair_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 W=10 L=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ 1.9 mV Vt sigma

* CROSS-COUPLED LATCH
Xlatch_nn outn outp drain_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a tenth of its offset reaches the input
Xlatch_np outp outn drain_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a tenth of its offset reaches the input
Xlatch_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ least load on the outputs
Xlatch_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ least load on the outputs

* PRECHARGE
Xreset_outn outn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 90 % in 250 ps at ss
Xreset_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 90 % in 250 ps at ss
Xreset_p drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears the last decision
Xreset_n drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears the last decision

Cw_outp outp vss 2f   $ 15 um of m1 to the SR latch
Cw_outn outn vss 2f   $ 15 um of m1 to the SR latch
Cw_drain_p drain_p vss 1f   $ 8 um of m1
Cw_drain_n drain_n vss 1f   $ 8 um of m1
Cw_tail tail vss 1f   $ 8 um of m1
.ends
