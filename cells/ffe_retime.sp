.subckt ffe_retime even odd ck e_pre o_pre e_main o_main e_post o_post vdd vss

* CK1G SPLIT
* Same split as the cursor paths, scaled for 14 fF a phase. Keeping its delay equal to
* theirs gives every tap a full latch delay of hold at the cursor muxes.
Xb1p ckm ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.16 L=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9   $ cursor split times 1.4
Xb1n ckm ck vss vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76   $ cursor split times 1.4
Xb2p ckp ckm vdd vdd sky130_fd_pr__pfet_01v8 W=2.92 L=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42   $ ckp, 14 fF
Xb2n ckp ckm vss vss sky130_fd_pr__nfet_01v8 W=1.17 L=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92   $ ckp, 14 fF
Xa1p ckq ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.47 L=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52   $ cursor split times 1.4
Xa1n ckq ck vss vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76   $ cursor split times 1.4
Xa2p ckr ckq vdd vdd sky130_fd_pr__pfet_01v8 W=2.24 L=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06   $ cursor split times 1.4
Xa2n ckr ckq vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ cursor split times 1.4
Xa3p ckn ckr vdd vdd sky130_fd_pr__pfet_01v8 W=5.83 L=0.15 ad=1.691 as=1.691 pd=12.24 ps=12.24   $ ckn, 14 fF
Xa3n ckn ckr vss vss sky130_fd_pr__nfet_01v8 W=2.37 L=0.15 ad=0.6873 as=0.6873 pd=5.32 ps=5.32   $ ckn, 14 fF
Xxap ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 W=1.47 L=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52   $ weak cross-coupling
Xxan ckn ckp vss vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76   $ weak cross-coupling
Xxbp ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1.47 L=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52   $ weak cross-coupling
Xxbn ckp ckn vss vss sky130_fd_pr__nfet_01v8 W=0.59 L=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76   $ weak cross-coupling

* EVEN CHAIN: E.H GIVES e_pre
Xe1p1 e1a even vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage, 25 ps window
Xe1p2 es1 ckn e1a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xe1n2 es1 ckp e1b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xe1n1 e1b even vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xe1qp e_pre es1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cursor input and next latch
Xe1qn e_pre es1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cursor input and next latch
Xe1fp1 e1c e_pre vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe1fp2 es1 ckp e1c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe1fn2 es1 ckn e1e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe1fn1 e1e e_pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* E.H.L GIVES o_main
Xe2p1 e2a e_pre vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xe2p2 es2 ckp e2a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xe2n2 es2 ckn e2b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xe2n1 e2b e_pre vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xe2qp o_main es2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cursor input and next latch
Xe2qn o_main es2 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cursor input and next latch
Xe2fp1 e2c o_main vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe2fp2 es2 ckn e2c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe2fn2 es2 ckp e2e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe2fn1 e2e o_main vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* E.H.L.H GIVES e_post
Xe3p1 e3a o_main vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xe3p2 es3 ckn e3a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xe3n2 es3 ckp e3b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xe3n1 e3b o_main vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xe3qp e_post es3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cursor input and next latch
Xe3qn e_post es3 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cursor input and next latch
Xe3fp1 e3c e_post vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe3fp2 es3 ckp e3c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe3fn2 es3 ckn e3e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xe3fn1 e3e e_post vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* ODD CHAIN: O.H
Xo1p1 o1a odd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo1p2 os1 ckn o1a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo1n2 os1 ckp o1b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo1n1 o1b odd vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo1qp oq1 os1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ next latch only
Xo1qn oq1 os1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ next latch only
Xo1fp1 o1c oq1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo1fp2 os1 ckp o1c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo1fn2 os1 ckn o1e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo1fn1 o1e oq1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* O.H.L GIVES o_pre
Xo2p1 o2a oq1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo2p2 os2 ckp o2a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo2n2 os2 ckn o2b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo2n1 o2b oq1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo2qp o_pre os2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cursor input and next latch
Xo2qn o_pre os2 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cursor input and next latch
Xo2fp1 o2c o_pre vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo2fp2 os2 ckn o2c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo2fn2 os2 ckp o2e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo2fn1 o2e o_pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* O.H.L.H GIVES e_main
Xo3p1 o3a o_pre vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo3p2 os3 ckn o3a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo3n2 os3 ckp o3b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo3n1 o3b o_pre vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo3qp e_main os3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cursor input and next latch
Xo3qn e_main os3 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cursor input and next latch
Xo3fp1 o3c e_main vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo3fp2 os3 ckp o3c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo3fn2 os3 ckn o3e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo3fn1 o3e e_main vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* O.H.L.H.L GIVES o_post
Xo4p1 o4a e_main vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo4p2 os4 ckp o4a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ input stage
Xo4n2 os4 ckn o4b vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo4n1 o4b e_main vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ input stage
Xo4qp o_post os4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ cursor input and next latch
Xo4qn o_post os4 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ cursor input and next latch
Xo4fp1 o4c o_post vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo4fp2 os4 ckn o4c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo4fn2 os4 ckp o4e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
Xo4fn1 o4e o_post vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum

* WIRES
Cw_ckm ckm vss 1f   $ 8 um of m1
Cw_ckq ckq vss 0.5f   $ 4 um of m1
Cw_ckr ckr vss 0.5f   $ 4 um of m1
Cw_ckp ckp vss 4f   $ 30 um of m1 along seven latches
Cw_ckn ckn vss 4f   $ 30 um of m1 along seven latches
Cw_e1a e1a vss 0.1f   $ stack node, contact only
Cw_e1b e1b vss 0.1f   $ stack node, contact only
Cw_e1c e1c vss 0.1f   $ stack node, contact only
Cw_e1e e1e vss 0.1f   $ stack node, contact only
Cw_es1 es1 vss 0.5f   $ 4 um of m1
Cw_e_pre e_pre vss 2f   $ 15 um of m1 to the cursor path
Cw_e2a e2a vss 0.1f   $ stack node, contact only
Cw_e2b e2b vss 0.1f   $ stack node, contact only
Cw_e2c e2c vss 0.1f   $ stack node, contact only
Cw_e2e e2e vss 0.1f   $ stack node, contact only
Cw_es2 es2 vss 0.5f   $ 4 um of m1
Cw_o_main o_main vss 2f   $ 15 um of m1 to the cursor path
Cw_e3a e3a vss 0.1f   $ stack node, contact only
Cw_e3b e3b vss 0.1f   $ stack node, contact only
Cw_e3c e3c vss 0.1f   $ stack node, contact only
Cw_e3e e3e vss 0.1f   $ stack node, contact only
Cw_es3 es3 vss 0.5f   $ 4 um of m1
Cw_e_post e_post vss 2f   $ 15 um of m1 to the cursor path
Cw_o1a o1a vss 0.1f   $ stack node, contact only
Cw_o1b o1b vss 0.1f   $ stack node, contact only
Cw_o1c o1c vss 0.1f   $ stack node, contact only
Cw_o1e o1e vss 0.1f   $ stack node, contact only
Cw_os1 os1 vss 0.5f   $ 4 um of m1
Cw_oq1 oq1 vss 0.5f   $ 4 um of m1
Cw_o2a o2a vss 0.1f   $ stack node, contact only
Cw_o2b o2b vss 0.1f   $ stack node, contact only
Cw_o2c o2c vss 0.1f   $ stack node, contact only
Cw_o2e o2e vss 0.1f   $ stack node, contact only
Cw_os2 os2 vss 0.5f   $ 4 um of m1
Cw_o_pre o_pre vss 2f   $ 15 um of m1 to the cursor path
Cw_o3a o3a vss 0.1f   $ stack node, contact only
Cw_o3b o3b vss 0.1f   $ stack node, contact only
Cw_o3c o3c vss 0.1f   $ stack node, contact only
Cw_o3e o3e vss 0.1f   $ stack node, contact only
Cw_os3 os3 vss 0.5f   $ 4 um of m1
Cw_e_main e_main vss 2f   $ 15 um of m1 to the cursor path
Cw_o4a o4a vss 0.1f   $ stack node, contact only
Cw_o4b o4b vss 0.1f   $ stack node, contact only
Cw_o4c o4c vss 0.1f   $ stack node, contact only
Cw_o4e o4e vss 0.1f   $ stack node, contact only
Cw_os4 os4 vss 0.5f   $ 4 um of m1
Cw_o_post o_post vss 2f   $ 15 um of m1 to the cursor path
.ends
