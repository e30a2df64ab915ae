.subckt cursor_path e o ck dt4 dt3 dt2 dt1 dt0 out outb vdd vss

* CK1G SPLIT
* One pre-driver pair feeds both chains: gate_p drives the pmos of the second stages and
* gate_n their nmos. gate_p falling starts every edge that follows a ck1g rise and gate_n
* rising every edge that follows a ck1g fall, so the duty trim on these two nodes moves ckp
* and ckn alike. The other edge of each pre-driver is the faster one and only turns its
* devices off, so no second stage conducts through both halves.
Xup_p gate_p ck vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ recharges gate_p and an active rise bank within the ck1g low half
Xup_n gate_p ck vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ck1g-rise edges, sets the rise step with the bank unit
Xdn_p gate_n ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38   $ ck1g-fall edges, sets the fall step with the bank unit
Xdn_n gate_n ck vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ turns b2n and a2n off before gate_p turns b2p and a2p on
Xb2p ckp gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=2.57 L=0.15 ad=0.7453 as=0.7453 pd=5.72 ps=5.72   $ ckp, with dn_p sized so outb stays within 0.3 % of half at tt, ss and ff
Xb2n ckp gate_n vss vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48   $ ckp, with b2p
Xa2p ckr gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18   $ ckn follows ckp by 5 to 15 ps at tt
Xa2n ckr gate_n vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08   $ with dn_p sized so out stays within 0.3 % of half at tt, ss and ff
Xa3p ckn ckr vdd vdd sky130_fd_pr__pfet_01v8 W=4.16 L=0.15 ad=1.206 as=1.206 pd=8.9 ps=8.9   $ ckn, fanout 1.5
Xa3n ckn ckr vss vss sky130_fd_pr__nfet_01v8 W=1.69 L=0.15 ad=0.4901 as=0.4901 pd=3.96 ps=3.96   $ ckn, fanout 1.5
Xxap ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ weak cross-coupling
Xxan ckn ckp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-coupling
Xxbp ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ weak cross-coupling
Xxbn ckp ckn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-coupling

* DUTY TRIM
* Codes 17 to 31 switch 1 to 15 units onto gate_p and delay the ck1g-rise edges, codes 15 to 0
* switch 1 to 16 units onto gate_n and delay the ck1g-fall edges. Code 16 loads neither node,
* so the untrimmed path keeps the speed of the split and no code moves an edge earlier.
* The switch gates take the channel charge of their units at every edge, so each decoder gate
* is scaled with the weight it drives. With minimum gates the 8-unit bits were worth 1.4 times
* their weight (note "Duty trim").
Xd4p dt4b dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static, one unit switch
Xd4n dt4b dt4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr0p1 rise0b dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ nand of dt4 and dt0, weight 1
Xr0p2 rise0b dt0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr0n1 rise0b dt4 rise0s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr0n2 rise0s dt0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf0p1 fall0s dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ nor of dt4 and dt0, weight 1
Xf0p2 fall0 dt0 fall0s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf0n1 fall0 dt4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf0n2 fall0 dt0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p1 rise1b dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xr1p2 rise1b dt1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xr1n1 rise1b dt4 rise1s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xr1n2 rise1s dt1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xf1p1 fall1s dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xf1p2 fall1 dt1 fall1s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xf1n1 fall1 dt4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xf1n2 fall1 dt1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xr2p1 rise2b dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xr2p2 rise2b dt2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xr2n1 rise2b dt4 rise2s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xr2n2 rise2s dt2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xf2p1 fall2s dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xf2p2 fall2 dt2 fall2s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xf2n1 fall2 dt4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xf2n2 fall2 dt2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xr3p1 rise3b dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xr3p2 rise3b dt3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xr3n1 rise3b dt4 rise3s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xr3n2 rise3s dt3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xf3p1 fall3s dt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xf3p2 fall3 dt3 fall3s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xf3n1 fall3 dt4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xf3n2 fall3 dt3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* RISE BANK
* A unit is an nmos gate cap behind a pmos switch, which passes the upper part of the gate_p
* fall where b2p and a2p turn on.
Xrs0 rise_cap0 rise0b gate_p vdd sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ below 10 ps with its unit; at 0.55 um it held the range to +6.5 % at ff
Xrc0 vss rise_cap0 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.57 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ 3.9 fF, about 0.66 % of the period a unit at tt, +7.9 % at code 31 at ff
Xrs1 rise_cap1 rise1b gate_p vdd sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2
Xrc1 vss rise_cap1 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.57 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2
Xrs2 rise_cap2 rise2b gate_p vdd sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4
Xrc2 vss rise_cap2 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.57 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4
Xrs3 rise_cap3 rise3b gate_p vdd sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8
Xrc3 vss rise_cap3 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.57 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=8

* FALL BANK
* The mirror of the rise bank on gate_n, plus one unit on dt4 low, so code 0 carries 16 units.
Xfs0 fall_cap0 fall0 gate_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ passes the lower part of the gate_n rise; its drain loads gate_n as the rise switches load gate_p, so code 16 keeps its duty
Xfc0 vdd fall_cap0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.262 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 1.1 fF, about 0.78 % of the period a unit at tt
Xfs1 fall_cap1 fall1 gate_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
Xfc1 vdd fall_cap1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.262 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
Xfs2 fall_cap2 fall2 gate_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4
Xfc2 vdd fall_cap2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.262 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
Xfs3 fall_cap3 fall3 gate_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8
Xfc3 vdd fall_cap3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.262 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xfsu fall_capu dt4b gate_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfcu vdd fall_capu vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.262 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
.ends
