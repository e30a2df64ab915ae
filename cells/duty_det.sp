.subckt duty_det out outb en avg_p avg_n vdd vss

* AVERAGES
* Two RC sections a side. The 1 GHz ripple falls by about a thousand, to 2 mV between the sides
* against 36 mV a percent of duty, while the slower pole stays near 14 ns, so a trim step settles
* in about 60 ns. One section of 100 ns would take five times as long for the same ripple.
Xr1p out mid_p vss sky130_fd_pr__res_high_po w=0.69 l=41.4   $ 20 kohm with its heads
Xc1p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 260 fF, 5.2 ns with the resistor
Xr2p mid_p held_p vss sky130_fd_pr__res_high_po w=0.69 l=41.4   $ as Xr1p
Xc2p held_p vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ holds the bus charge at a switch-over
Xr1n outb mid_n vss sky130_fd_pr__res_high_po w=0.69 l=41.4   $ as Xr1p
Xc1n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xr2n mid_n held_n vss sky130_fd_pr__res_high_po w=0.69 l=41.4
Xc2n held_n vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* BUS SWITCHES
* Low-threshold, because at vdd/2 the body effect puts standard devices below threshold at ss,
* 1.71 V and -40 C.
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static select
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsnp avg_p en held_p vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as chop_switch's, 4.4 kohm at vdd/2 cold and slow, small beside 20 kohm
Xspp avg_p enb held_p vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shortest lvt pfet
Xsnn avg_n en held_n vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as the p side
Xspn avg_n enb held_n vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_out_tap out vss 2f   $ 15 um of met2 from the path output to the resistor
Cw_outb_tap outb vss 2f
Cw_enb enb vss 1f   $ 8 um of met1
Cw_avg_p avg_p vss 2f   $ to the bus, the bus itself is the level's
Cw_avg_n avg_n vss 2f
.ends
