.subckt clk_rx inp inn clk clkb vdd vss

* Each input is AC-coupled into a CMOS inverter that a feedback resistor biases at its own trip
* point, so the receiver works at any input common mode and the inverter's threshold mismatch
* is cancelled. Path a takes inn and path b takes inp, so amp_a is high when inp > inn.
* The two paths are cross-coupled after each stage, which holds clk and clkb in complement and
* cancels the rise and fall asymmetry of each path to first order.
* Low-threshold devices carry the small-signal stages: at ss, 1.71 V and -40 C a regular-Vt
* inverter at its trip point has both devices near threshold and no gain left at 1 GHz.
* Multi-finger devices carry shared-diffusion junctions, drain in the middle.

* INPUT COUPLING AND SELF-BIAS
Xcouple_in_a inn gate_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 260 fF, twice the gate and Miller load
Xcouple_in_b inp gate_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ matches couple_in_a
Xbias_a amp_a gate_a vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5   $ 11 kohm, the coupling settles in 3 ns at tt and 1 GHz still passes
Xbias_b amp_b gate_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5   $ matches bias_a

* AMPLIFIERS
Xamp_a_n amp_a gate_a vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ sets the stage's class-A current and its gain at 1 GHz
Xamp_a_p amp_a gate_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   $ L=0.35 is the kit's shortest pfet_01v8_lvt, four times the nfet
Xamp_b_n amp_b gate_b vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ matches amp_a_n
Xamp_b_p amp_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   $ matches amp_a_p

* CMOS CONVERSION
Xconvert_a_n convert_a amp_a vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the amplifier's ratio, so it trips at the amplifier's own bias
Xconvert_a_p convert_a amp_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ four times the nfet
Xconvert_b_n convert_b amp_b vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches convert_a_n
Xconvert_b_p convert_b amp_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ matches convert_a_p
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

Cw_inp inp vss 6f   $ capacitor bottom plate and 20 um of m1
Cw_inn inn vss 6f   $ capacitor bottom plate and 20 um of m1
Cw_gate_a gate_a vss 1f   $ 8 um of m1
Cw_gate_b gate_b vss 1f   $ 8 um of m1
Cw_amp_a amp_a vss 1f   $ 8 um of m1
Cw_amp_b amp_b vss 1f   $ 8 um of m1
Cw_convert_a convert_a vss 1f   $ 8 um of m1
Cw_convert_b convert_b vss 1f   $ 8 um of m1
Cw_predrive_a predrive_a vss 1f   $ 8 um of m1
Cw_predrive_b predrive_b vss 1f   $ 8 um of m1
Cw_clk clk vss 5f   $ 40 um of m1 to the even sampler
Cw_clkb clkb vss 5f   $ 40 um of m1 to the odd sampler
.ends
