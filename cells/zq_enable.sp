.subckt zq_enable pd_on pu_on pd_ng pu_pg pu_ng vdd vss

* The enables are static for a whole search step, so the gates only need to reach the rails well
* inside one logic cycle. Each stage drives the data switches of four replica legs.

* PULL-DOWN REPLICA ON THE PAD
Xpd_p1 pd_on_n pd_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet
Xpd_n1 pd_on_n pd_on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, sets the pin load
Xpd_p2 pd_ng pd_on_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four legs of nfet switch gate to 90 % in 0.5 ns at ss
Xpd_n2 pd_ng pd_on_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ off again to 10 % in 0.4 ns at ss

* PULL-UP AND PULL-DOWN OF THE REPLICA NODE
Xpu_p1 pu_pg pu_on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds the pull-up switches off
Xpu_n1 pu_pg pu_on vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four legs of pfet switch gate to 10 % in 0.7 ns at ss
Xpu_p2 pu_ng pu_pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same stage as the pad replica's
Xpu_n2 pu_ng pu_pg vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same stage as the pad replica's

* WIRE LOADS
Cw_pd_on_n pd_on_n vss 0.5f   $ 4 um of li1 and met1
Cw_pd_ng pd_ng vss 4f   $ 30 um of met2 to the pad replica's switches
Cw_pu_pg pu_pg vss 4f   $ 30 um of met2 to the node replica's pull-up switches
Cw_pu_ng pu_ng vss 4f   $ 30 um of met2 to the node replica's pull-down switches
.ends
