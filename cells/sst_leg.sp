.subckt sst_leg pg ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad vdd vss legs=1

* legs widens the leg for the forwarded clock. Every MOS is m times legs and every strip legs
* times as wide, its head counted. Strips under 0.69 um also grow by stretch, because the kit
* narrows them by 0.0672 um per um below 0.69 um and a widened strip loses that correction.
.param stretch = {(0.35*legs - 0.001 - 0.0672*max(0.69 - 0.35*legs, 0))/(legs*(0.349 - 0.0672*0.34))}

* Wide switches are parallel fingers written with m, because nf on these models failed at ff.
* Each finger carries its share of the shared diffusion (drain m/2 strips, source m/2+1).
* Every branch is res_high_po, because the res_xhigh_po model has a negative-resistance region.

* PULL-UP
* Wider trim switches would slow the pad fall, because the pad charges their channel on up
* through the poly whenever the pull-down turns on.
XMU up pg vdd vdd sky130_fd_pr__pfet_01v8 W=6.4 L=0.15 ad=0.928 as=1.392 pd=6.69 ps=10.035 m={4*legs}   $ data switch, four fingers a leg, 17 % of 800 ohm at tt
XRU up pad vss sky130_fd_pr__res_high_po w={2.85*legs} l=7.03   $ base, code 0 at +35 %
XMU5 up5 pun5 up vdd sky130_fd_pr__pfet_01v8 W=4.36 L=0.15 ad=0.632 as=1.264 pd=4.65 ps=9.3 m={2*legs}   $ 35 % of the branch
XRU5 up5 pad vss sky130_fd_pr__res_high_po w={1.41*legs} l=2.46   $ 32 LSB, 1.3 kohm with its switch
XMU4 up4 pun4 up vdd sky130_fd_pr__pfet_01v8 W=4.36 L=0.15 ad=1.264 as=1.264 pd=9.3 ps=9.3 m={legs}   $ 35 % of the branch
XRU4 up4 pad vss sky130_fd_pr__res_high_po w={0.69*legs} l=2.47   $ 16 LSB, 2.6 kohm with its switch
XMU3 up3 pun3 up vdd sky130_fd_pr__pfet_01v8 W=2.18 L=0.15 ad=0.632 as=0.632 pd=4.94 ps=4.94 m={legs}   $ 35 % of the branch
XRU3 up3 pad vss sky130_fd_pr__res_high_po w={0.69*legs} l=6.06   $ 8 LSB, 5.2 kohm with its switch
XMU2 up2 pun2 up vdd sky130_fd_pr__pfet_01v8 W=1.09 L=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 m={legs}   $ 35 % of the branch
XRU2 up2 pad vss sky130_fd_pr__res_high_po w={0.35*legs} l={6.07*stretch - 0.247}   $ 4 LSB, 10.4 kohm with its switch
XMU1 up1 pun1 up vdd sky130_fd_pr__pfet_01v8 W=0.54 L=0.15 ad=0.157 as=0.157 pd=1.66 ps=1.66 m={legs}   $ 35 % of the branch
XRU1 up1 pad vss sky130_fd_pr__res_high_po w={0.35*legs} l={12.80*stretch - 0.247}   $ 2 LSB, 20.8 kohm with its switch
XMU0 up0 pun0 up vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum width, 23 % of the branch
XRU0 up0 pad vss sky130_fd_pr__res_high_po w={0.35*legs} l={31.59*stretch - 0.247}   $ 1 LSB, 41.6 kohm with its switch

* PULL-DOWN
* The trim switches stay near a fifth of their branch, because the nfet moves more than the
* poly over the corners and a larger share would narrow the trim range at ss.
XMD down ng vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 m={legs}   $ data switch, one finger a leg, 14 % of 800 ohm at tt
XRD down pad vss sky130_fd_pr__res_high_po w={2.85*legs} l=7.23   $ base, code 0 at +35 %
XMD5 down5 pd5 down vss sky130_fd_pr__nfet_01v8 W=2.66 L=0.15 ad=0.771 as=0.771 pd=5.9 ps=5.9 m={legs}   $ 20 % of the branch
XRD5 down5 pad vss sky130_fd_pr__res_high_po w={1.41*legs} l=3.81   $ 32 LSB, 1.4 kohm with its switch
XMD4 down4 pd4 down vss sky130_fd_pr__nfet_01v8 W=1.33 L=0.15 ad=0.386 as=0.386 pd=3.24 ps=3.24 m={legs}   $ 20 % of the branch
XRD4 down4 pad vss sky130_fd_pr__res_high_po w={0.69*legs} l=3.79   $ 16 LSB, 2.9 kohm with its switch
XMD3 down3 pd3 down vss sky130_fd_pr__nfet_01v8 W=0.67 L=0.15 ad=0.194 as=0.194 pd=1.92 ps=1.92 m={legs}   $ 20 % of the branch
XRD3 down3 pad vss sky130_fd_pr__res_high_po w={0.69*legs} l=8.71   $ 8 LSB, 5.8 kohm with its switch
XMD2 down2 pd2 down vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum width, 16 % of the branch
XRD2 down2 pad vss sky130_fd_pr__res_high_po w={0.35*legs} l={9.05*stretch - 0.247}   $ 4 LSB, 11.6 kohm with its switch
XMD1 down1 pd1 down vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum width, 8 % of the branch
XRD1 down1 pad vss sky130_fd_pr__res_high_po w={0.35*legs} l={20.67*stretch - 0.247}   $ 2 LSB, 23.1 kohm with its switch
XMD0 down0 pd0 down vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum width, 4 % of the branch
XRD0 down0 pad vss sky130_fd_pr__res_high_po w={0.35*legs} l={43.91*stretch - 0.247}   $ 1 LSB, 46.2 kohm with its switch

* WIRE LOADS
Cw_up up vss {3e-15*legs} $ 25 um of m1 along the switch fingers and trim sources at 0.12 fF/um
Cw_down down vss {2e-15*legs} $ 16 um of m1 at 0.12 fF/um
Cw_up5 up5 vss {0.5e-15*legs} $ 4 um of m1
Cw_up4 up4 vss {0.5e-15*legs} $ 4 um of m1
Cw_up3 up3 vss {0.5e-15*legs} $ 4 um of m1
Cw_up2 up2 vss {0.5e-15*legs} $ 4 um of m1
Cw_up1 up1 vss {0.5e-15*legs} $ 4 um of m1
Cw_up0 up0 vss {0.5e-15*legs} $ 4 um of m1
Cw_down5 down5 vss {0.5e-15*legs} $ 4 um of m1
Cw_down4 down4 vss {0.5e-15*legs} $ 4 um of m1
Cw_down3 down3 vss {0.5e-15*legs} $ 4 um of m1
Cw_down2 down2 vss {0.5e-15*legs} $ 4 um of m1
Cw_down1 down1 vss {0.5e-15*legs} $ 4 um of m1
Cw_down0 down0 vss {0.5e-15*legs} $ 4 um of m1
Cw_pad pad vss {3e-15*legs} $ 25 um of m3 to the pad bus

.ends
