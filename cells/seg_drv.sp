.subckt seg_drv main pre post sel2 sel1 sel0 pg ng vdd vss legs=1

* Every device takes m={legs}, so a clock segment times like a data segment. The static decode
* scales too, because the select gates kick their gate nodes in proportion to their width.

* SELECT DECODE
XPS2 sel2_n sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNS2 sel2_n sel2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XPS1 sel1_n sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNS1 sel1_n sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XPS0 sel0_n sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNS0 sel0_n sel0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum

* PARK
* park follows NOR(sel1, sel0) while sel2 is low and sel1 while sel2 is high, so it is high
* for sel 0, 6 and 7.
XNPK1 idle sel1_n sel0_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XPPK1 idle sel1 sel0_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNPK2 idle sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNPK3 park sel2_n idle vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XPPK3 park sel2 idle vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNPK4 park sel2 sel1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XPPK4 park sel2_n sel1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XPEN enable park vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum
XNEN enable park vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, minimum

* CURSOR SELECT
* sel2 picks main or the static level, sel0 picks pre or post and sel1 picks between the two,
* so every cursor pin passes two gates of the same size.
XNMAIN main_mux sel2_n main vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load
XPMAIN main_mux sel2 main vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={legs}   $ twice the nfet, rise and fall alike
XNLEVEL main_mux sel2 sel0_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load
XPLEVEL main_mux sel2_n sel0_n vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={legs}   $ twice the nfet, rise and fall alike
XNPRE tap_mux sel0_n pre vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load
XPPRE tap_mux sel0 pre vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={legs}   $ twice the nfet, rise and fall alike
XNPOST tap_mux sel0 post vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load
XPPOST tap_mux sel0_n post vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={legs}   $ twice the nfet, rise and fall alike
XNMUX data sel1_n main_mux vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load
XPMUX data sel1 main_mux vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={legs}   $ twice the nfet, rise and fall alike
XNTAP data sel1 tap_mux vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load
XPTAP data sel1_n tap_mux vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={legs}   $ twice the nfet, rise and fall alike

* DATA BUFFER
XPB data_n data vdd vdd sky130_fd_pr__pfet_01v8 W=0.92 L=0.15 ad=0.267 as=0.267 pd=2.42 ps=2.42 m={legs}   $ switches near vdd/2
XNB data_n data vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, sets the pin load

* PULL-UP GATE
* Each gate pair turns its switch off through a single device and on through a stack, which
* gives the break before make.
XPUS pg_stack park vdd vdd sky130_fd_pr__pfet_01v8 W=7.2 L=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 m={legs}   $ static, wide so the stack stays fast
XPUA pg_n data_n pg_stack vdd sky130_fd_pr__pfet_01v8 W=2.83 L=0.15 ad=0.821 as=0.821 pd=6.24 ps=6.24 m={legs}   $ slow rise delays pull-up turn-on
XNUA pg_n data_n vss vss sky130_fd_pr__nfet_01v8 W=1.87 L=0.15 ad=0.542 as=0.542 pd=4.32 ps=4.32 m={legs}   $ fast fall starts pull-up turn-off
XNUS pg_n park vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, holds pg high in park
XPPG pg pg_n vdd vdd sky130_fd_pr__pfet_01v8 W=7.2 L=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 m={legs}   $ pg past vdd-0.45 V before ng turns on
XNPG pg pg_n vss vss sky130_fd_pr__nfet_01v8 W=2.43 L=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44 m={legs}   $ pad rise 67 ps 20-80 % at ss

* PULL-DOWN GATE
XPDA ng_n data_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.74 L=0.15 ad=0.505 as=0.505 pd=4.06 ps=4.06 m={legs}   $ fast rise starts pull-down turn-off
XPDS ng_n enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ static, holds ng low in park
XNDA ng_n data_n ng_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={legs}   $ minimum, slow fall delays pull-down turn-on
XNDS ng_stack enable vss vss sky130_fd_pr__nfet_01v8 W=3.71 L=0.15 ad=1.076 as=1.076 pd=8 ps=8 m={legs}   $ static, wide so the stack stays fast
XPNG ng ng_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.74 L=0.15 ad=0.795 as=0.795 pd=6.06 ps=6.06 m={legs}   $ pad fall 78 ps 20-80 % at ss
XNNG ng ng_n vss vss sky130_fd_pr__nfet_01v8 W=1.76 L=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1 m={legs}   $ ng below 0.45 V before pg turns on

* WIRE LOADS
Cw_sel2_n sel2_n vss {0.6e-15*legs} $ 5 um of m1 for each leg's share at 0.12 fF/um
Cw_sel1_n sel1_n vss {0.6e-15*legs} $ 5 um of m1 for each leg's share
Cw_sel0_n sel0_n vss {0.6e-15*legs} $ 5 um of m1 for each leg's share
Cw_idle idle vss {0.4e-15*legs} $ 3 um of m1 for each leg's share
Cw_park park vss {0.8e-15*legs} $ 6 um of m1 for each leg's share
Cw_enable enable vss {0.6e-15*legs} $ 5 um of m1 for each leg's share
Cw_main_mux main_mux vss {0.5e-15*legs} $ 4 um of m1 for each leg's share
Cw_tap_mux tap_mux vss {0.5e-15*legs} $ 4 um of m1 for each leg's share
Cw_data data vss {0.5e-15*legs} $ 4 um of m1 for each leg's share
Cw_data_n data_n vss {0.8e-15*legs} $ 7 um of m1 for each leg's share
Cw_pg_n pg_n vss {0.6e-15*legs} $ 5 um of m1 for each leg's share
Cw_ng_n ng_n vss {0.5e-15*legs} $ 4 um of m1 for each leg's share
Cw_pg pg vss {1.8e-15*legs} $ 15 um of m2 to the leg's data switch
Cw_ng ng vss {1.8e-15*legs} $ 15 um of m2 to the leg's data switch

.ends
