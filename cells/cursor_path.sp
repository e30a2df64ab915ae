.subckt cursor_path e o ck out outb vdd vss

* CK1G SPLIT
* ckp takes two stages and ckn three. In each path the stages that drive a rising edge
* carry as much delay as those that drive a falling one, so the n to p ratio of a corner
* moves both ck1g edges alike and the duty stays put.
Xb1p ckm ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.83 L=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24   $ pmos trimmed for duty at tt
Xb1n ckm ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
Xb2p ckp ckm vdd vdd sky130_fd_pr__pfet_01v8 W=2.09 L=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76   $ ckp edge near ckn edge
Xb2n ckp ckm vss vss sky130_fd_pr__nfet_01v8 W=0.83 L=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24   $ ckp, 5 fF of gates, 3 fF wire
Xa1p ckq ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ fast first stage
Xa1n ckq ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
Xa2p ckr ckq vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ fanout 2.6, slow on purpose
Xa2n ckr ckq vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ as a2p
Xa3p ckn ckr vdd vdd sky130_fd_pr__pfet_01v8 W=4.16 L=0.15 ad=1.206 as=1.206 pd=8.9 ps=8.9   $ ckn, fanout 1.5
Xa3n ckn ckr vss vss sky130_fd_pr__nfet_01v8 W=1.69 L=0.15 ad=0.4901 as=0.4901 pd=3.96 ps=3.96   $ ckn, fanout 1.5
Xxap ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ weak cross-coupling
Xxan ckn ckp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-coupling
Xxbp ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ weak cross-coupling
Xxbn ckp ckn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-coupling

* INPUT COMPLEMENTS
Xiep eb e vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ settles long before selection
Xien eb e vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
Xiop ob o vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ settles long before selection
Xion ob o vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* MUXES
* Clock switches sit on the rails and data switches on xa and xb. With the order
* reversed, a floating stack node kept the previous bits and moved the output edge by
* up to 20 ps at ss.
* xa shows not e while ck is low and not o while ck is high, xb the complement.
Xmaep1 maep ckp vdd vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ pmos trimmed for rise-fall
Xmaep2 xa e maep vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ as the clock switch
Xmaen1 maen ckn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ 80 ps into I1 at tt
Xmaen2 xa e maen vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as the clock switch
Xmaop1 maop ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ pmos trimmed for rise-fall
Xmaop2 xa o maop vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ as the clock switch
Xmaon1 maon ckp vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ 80 ps into I1 at tt
Xmaon2 xa o maon vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as the clock switch
Xmbep1 mbep ckp vdd vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ pmos trimmed for rise-fall
Xmbep2 xb eb mbep vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ as the clock switch
Xmben1 mben ckn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ 80 ps into I1 at tt
Xmben2 xb eb mben vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as the clock switch
Xmbop1 mbop ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ pmos trimmed for rise-fall
Xmbop2 xb ob mbop vdd sky130_fd_pr__pfet_01v8 W=1.37 L=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32   $ as the clock switch
Xmbon1 mbon ckp vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ 80 ps into I1 at tt
Xmbon2 xb ob mbon vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as the clock switch

* PRE-DRIVERS
* The always-on series device makes I1 a copy of a mux leg. Its rise-to-fall ratio then
* follows the mux over process and temperature and the two cancel at the output.
* I3 is folded: nf/2 drain and nf/2+1 source strips, each by the single-finger rule.
Xi1ap1 i1as xa vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ rise-fall trim of the path
Xi1ap2 ya vss i1as vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ always on
Xi1an2 ya vdd i1at vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ always on
Xi1an1 i1at xa vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as the mux nmos
Xi2ap za ya vdd vdd sky130_fd_pr__pfet_01v8 W=1.93 L=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44   $ fanout 7 into I3
Xi2an za ya vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78   $ fanout 7 into I3
Xi3ap out za vdd vdd sky130_fd_pr__pfet_01v8 W=15.6 L=0.15 nf=8 ad=2.262 as=2.827 pd=17.92 ps=22.4   $ 97 ps 20-80 % rise at ss
Xi3an out za vss vss sky130_fd_pr__nfet_01v8 W=6.9 L=0.15 nf=4 ad=1 as=1.501 pd=8.06 ps=12.09   $ 93 ps 20-80 % fall at ss
Xi1bp1 i1bs xb vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ rise-fall trim of the path
Xi1bp2 yb vss i1bs vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ always on
Xi1bn2 yb vdd i1bt vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ always on
Xi1bn1 i1bt xb vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as the mux nmos
Xi2bp zb yb vdd vdd sky130_fd_pr__pfet_01v8 W=1.93 L=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44   $ fanout 7 into I3
Xi2bn zb yb vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78   $ fanout 7 into I3
Xi3bp outb zb vdd vdd sky130_fd_pr__pfet_01v8 W=15.6 L=0.15 nf=8 ad=2.262 as=2.827 pd=17.92 ps=22.4   $ 97 ps 20-80 % rise at ss
Xi3bn outb zb vss vss sky130_fd_pr__nfet_01v8 W=6.9 L=0.15 nf=4 ad=1 as=1.501 pd=8.06 ps=12.09   $ 93 ps 20-80 % fall at ss

* WIRES
Cw_ckm ckm vss 1f   $ 8 um of m1
Cw_ckq ckq vss 0.5f   $ 4 um of m1
Cw_ckr ckr vss 0.5f   $ 4 um of m1
Cw_ckp ckp vss 3f   $ 20 um of m1 over both muxes
Cw_ckn ckn vss 3f   $ 20 um of m1 over both muxes
Cw_eb eb vss 1f   $ 8 um of m1
Cw_ob ob vss 1f   $ 8 um of m1
Cw_maep maep vss 0.1f   $ stack node, contact only
Cw_maen maen vss 0.1f   $ stack node, contact only
Cw_maop maop vss 0.1f   $ stack node, contact only
Cw_maon maon vss 0.1f   $ stack node, contact only
Cw_mbep mbep vss 0.1f   $ stack node, contact only
Cw_mben mben vss 0.1f   $ stack node, contact only
Cw_mbop mbop vss 0.1f   $ stack node, contact only
Cw_mbon mbon vss 0.1f   $ stack node, contact only
Cw_xa xa vss 1f   $ 8 um of m1
Cw_xb xb vss 1f   $ 8 um of m1
Cw_i1as i1as vss 0.1f   $ stack node, contact only
Cw_i1at i1at vss 0.1f   $ stack node, contact only
Cw_i1bs i1bs vss 0.1f   $ stack node, contact only
Cw_i1bt i1bt vss 0.1f   $ stack node, contact only
Cw_ya ya vss 1f   $ 8 um of m1
Cw_yb yb vss 1f   $ 8 um of m1
Cw_za za vss 2f   $ 15 um of m1 over the folded stage
Cw_zb zb vss 2f   $ 15 um of m1 over the folded stage
Cw_out out vss 3f   $ 20 um of m2 to the cell edge
Cw_outb outb vss 3f   $ 20 um of m2 to the cell edge
.ends
