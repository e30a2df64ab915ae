* SEGMENT: ONE SEG_DRV AND ONE LEG ON EACH SIDE
* Each side takes pre and post from the other output of their cursor paths, so the segment sends them inverted.
* The slice uses legs=1. legs=N stands for N segments on one select code: every MOS and wire
* scales by N, and the leg's strips widen by N at the same resistance.
.subckt tx_segment main_p pre_p post_p main_n pre_n post_n selp2 selp1 selp0 seln2 seln1 seln0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss legs=1
Xdrvp main_p pre_n post_n selp2 selp1 selp0 gp hp vdd vss seg_drv legs={legs}
Xlegp gp hp pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp vdd vss sst_leg legs={legs}
Xdrvn main_n pre_p post_p seln2 seln1 seln0 gn hn vdd vss seg_drv legs={legs}
Xlegn gn hn pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padn vdd vss sst_leg legs={legs}
.ends tx_segment

* FRONT: SERIALISER AND THE THREE CURSOR PATHS, FROM THE WORD TO THE SEGMENTS' INPUTS
.subckt tx_front d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g dt4 dt3 dt2 dt1 dt0
+ main_p pre_p post_p main_n pre_n post_n vdd vss

* 8:4 ON CK250
Xs84a d0 d4 ck250 q04 vdd vss ser2_latch_mux
Xs84b d2 d6 ck250 q26 vdd vss ser2_latch_mux
Xs84c d1 d5 ck250 q15 vdd vss ser2_latch_mux
Xs84d d3 d7 ck250 q37 vdd vss ser2_latch_mux

* 4:2 ON CK500
Xs42e q04 q26 ck500 even vdd vss ser2_latch_mux
Xs42o q15 q37 ck500 odd vdd vss ser2_latch_mux

* CURSOR STREAMS ON CK1G
Xretime even odd ck1g e_pre o_pre e_main o_main e_post o_post vdd vss ffe_retime
Xpre e_pre o_pre ck1g dt4 dt3 dt2 dt1 dt0 pre_p pre_n vdd vss cursor_path
Xmain e_main o_main ck1g dt4 dt3 dt2 dt1 dt0 main_p main_n vdd vss cursor_path
Xpost e_post o_post ck1g dt4 dt3 dt2 dt1 dt0 post_p post_n vdd vss cursor_path
.ends tx_front

* DATA TRANSMITTER: SERIALISER, CURSOR PATHS, 16 SEGMENTS AND PADS
.subckt tx_slice d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g dt4 dt3 dt2 dt1 dt0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0
+ s0p2 s0p1 s0p0 s0n2 s0n1 s0n0 s1p2 s1p1 s1p0 s1n2 s1n1 s1n0 s2p2 s2p1 s2p0 s2n2 s2n1 s2n0 s3p2 s3p1 s3p0 s3n2 s3n1 s3n0
+ s4p2 s4p1 s4p0 s4n2 s4n1 s4n0 s5p2 s5p1 s5p0 s5n2 s5n1 s5n0 s6p2 s6p1 s6p0 s6n2 s6n1 s6n0 s7p2 s7p1 s7p0 s7n2 s7n1 s7n0
+ s8p2 s8p1 s8p0 s8n2 s8n1 s8n0 s9p2 s9p1 s9p0 s9n2 s9n1 s9n0 s10p2 s10p1 s10p0 s10n2 s10n1 s10n0 s11p2 s11p1 s11p0 s11n2 s11n1 s11n0
+ s12p2 s12p1 s12p0 s12n2 s12n1 s12n0 s13p2 s13p1 s13p0 s13n2 s13n1 s13n0 s14p2 s14p1 s14p0 s14n2 s14n1 s14n0 s15p2 s15p1 s15p0 s15n2 s15n1 s15n0
+ padp padn vdd vss

* SERIALISER AND CURSOR PATHS
Xfront d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g dt4 dt3 dt2 dt1 dt0 main_p pre_p post_p main_n pre_n post_n vdd vss tx_front

* SEGMENTS
Xseg0 main_p pre_p post_p main_n pre_n post_n s0p2 s0p1 s0p0 s0n2 s0n1 s0n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg1 main_p pre_p post_p main_n pre_n post_n s1p2 s1p1 s1p0 s1n2 s1n1 s1n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg2 main_p pre_p post_p main_n pre_n post_n s2p2 s2p1 s2p0 s2n2 s2n1 s2n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg3 main_p pre_p post_p main_n pre_n post_n s3p2 s3p1 s3p0 s3n2 s3n1 s3n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg4 main_p pre_p post_p main_n pre_n post_n s4p2 s4p1 s4p0 s4n2 s4n1 s4n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg5 main_p pre_p post_p main_n pre_n post_n s5p2 s5p1 s5p0 s5n2 s5n1 s5n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg6 main_p pre_p post_p main_n pre_n post_n s6p2 s6p1 s6p0 s6n2 s6n1 s6n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg7 main_p pre_p post_p main_n pre_n post_n s7p2 s7p1 s7p0 s7n2 s7n1 s7n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg8 main_p pre_p post_p main_n pre_n post_n s8p2 s8p1 s8p0 s8n2 s8n1 s8n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg9 main_p pre_p post_p main_n pre_n post_n s9p2 s9p1 s9p0 s9n2 s9n1 s9n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg10 main_p pre_p post_p main_n pre_n post_n s10p2 s10p1 s10p0 s10n2 s10n1 s10n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg11 main_p pre_p post_p main_n pre_n post_n s11p2 s11p1 s11p0 s11n2 s11n1 s11n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg12 main_p pre_p post_p main_n pre_n post_n s12p2 s12p1 s12p0 s12n2 s12n1 s12n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg13 main_p pre_p post_p main_n pre_n post_n s13p2 s13p1 s13p0 s13n2 s13n1 s13n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg14 main_p pre_p post_p main_n pre_n post_n s14p2 s14p1 s14p0 s14n2 s14n1 s14n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment
Xseg15 main_p pre_p post_p main_n pre_n post_n s15p2 s15p1 s15p0 s15n2 s15n1 s15n0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss tx_segment

* PADS
Xpadp padp vdd vss io_pad
Xpadn padn vdd vss io_pad
.ends tx_slice
