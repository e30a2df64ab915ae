.subckt clk_rx inp inn clk clkb vdd vss

* The two paths see the input pair in opposite order, and each inverter stage has a cross-coupled
* pair between them. The pairs hold clk and clkb in complement, which cancels the rise and fall
* asymmetry of each path to first order.
* Multi-finger devices carry shared-diffusion junctions, drain in the middle.

* AMPLIFIER A, HIGH WHEN INP > INN
Xpair_n1_a bias_a inp tail_n_a vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32   $ 2.9 mV Vt sigma, sets the duty spread
Xpair_n2_a amp_a inn tail_n_a vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32   $ matches pair_n1
Xpair_p1_a bias_a inp tail_p_a vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06   $ twice the nfet, balanced near 0.9 V
Xpair_p2_a amp_a inn tail_p_a vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06   $ matches pair_p1
Xtail_n_a tail_n_a bias_a vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06   $ self-biased tail
Xtail_p_a tail_p_a bias_a vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54   $ self-biased tail

* AMPLIFIER B, HIGH WHEN INN > INP
Xpair_n1_b bias_b inn tail_n_b vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32   $ 2.9 mV Vt sigma, sets the duty spread
Xpair_n2_b amp_b inp tail_n_b vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32   $ matches pair_n1
Xpair_p1_b bias_b inn tail_p_b vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06   $ twice the nfet, balanced near 0.9 V
Xpair_p2_b amp_b inp tail_p_b vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06   $ matches pair_p1
Xtail_n_b tail_n_b bias_b vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06   $ self-biased tail
Xtail_p_b tail_p_b bias_b vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54   $ self-biased tail

* CMOS CONVERSION
Xconvert_a_n convert_a amp_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ overdrives its coupling pair 3:1
Xconvert_a_p convert_a amp_a vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ twice the nfet
Xconvert_b_n convert_b amp_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ overdrives its coupling pair 3:1
Xconvert_b_p convert_b amp_b vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ twice the nfet
Xcouple1_a_n convert_a convert_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a third of the converter
Xcouple1_a_p convert_a convert_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet
Xcouple1_b_n convert_b convert_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a third of the converter
Xcouple1_b_p convert_b convert_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet

* PRE-DRIVER
Xpredrive_a_n predrive_a convert_a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fan-out of two into the driver
Xpredrive_a_p predrive_a convert_a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet
Xpredrive_b_n predrive_b convert_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fan-out of two into the driver
Xpredrive_b_p predrive_b convert_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet
Xcouple2_a_n predrive_a predrive_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three quarters of the pre-driver
Xcouple2_a_p predrive_a predrive_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ twice the nfet
Xcouple2_b_n predrive_b predrive_a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three quarters of the pre-driver
Xcouple2_b_p predrive_b predrive_a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ twice the nfet

* OUTPUT DRIVERS
Xdrive_clk_n clk predrive_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 45 ps edge at ss into one sampler
Xdrive_clk_p clk predrive_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ twice the nfet
Xdrive_clkb_n clkb predrive_a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 45 ps edge at ss into one sampler
Xdrive_clkb_p clkb predrive_a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ twice the nfet
Xcouple3_clk_n clk clkb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ duty within 0.3 % at all corners
Xcouple3_clk_p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ twice the nfet
Xcouple3_clkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ duty within 0.3 % at all corners
Xcouple3_clkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ twice the nfet

Cw_bias_a bias_a vss 1f   $ 8 um of m1
Cw_bias_b bias_b vss 1f   $ 8 um of m1
Cw_amp_a amp_a vss 1f   $ 8 um of m1
Cw_amp_b amp_b vss 1f   $ 8 um of m1
Cw_tail_n_a tail_n_a vss 0.5f   $ 4 um of m1
Cw_tail_n_b tail_n_b vss 0.5f   $ 4 um of m1
Cw_tail_p_a tail_p_a vss 0.5f   $ 4 um of m1
Cw_tail_p_b tail_p_b vss 0.5f   $ 4 um of m1
Cw_convert_a convert_a vss 1f   $ 8 um of m1
Cw_convert_b convert_b vss 1f   $ 8 um of m1
Cw_predrive_a predrive_a vss 1f   $ 8 um of m1
Cw_predrive_b predrive_b vss 1f   $ 8 um of m1
Cw_clk clk vss 5f   $ 40 um of m1 to the even sampler
Cw_clkb clkb vss 5f   $ 40 um of m1 to the odd sampler
.ends
