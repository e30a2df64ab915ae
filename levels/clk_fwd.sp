* CLOCK SEGMENT: ONE SEG_DRV AND ONE LEG FOUR LEGS WIDE ON EACH SIDE, SO 200 OHM EACH WAY
* The driver uses legs=4. legs=4N stands for N segments on one select code, as in tx_segment.
.subckt clk_segment ck_p ck_n selp2 selp1 selp0 seln2 seln1 seln0
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss legs=4
Xdrvp ck_p vss vss selp2 selp1 selp0 gp hp vdd vss seg_drv legs={legs}
Xlegp gp hp pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp vdd vss sst_leg legs={legs}
Xdrvn ck_n vss vss seln2 seln1 seln0 gn hn vdd vss seg_drv legs={legs}
Xlegn gn hn pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padn vdd vss sst_leg legs={legs}
.ends clk_segment

* FORWARDED CLOCK: A 1010 PATTERN FROM A FINAL MUX, SO THE CLOCK SEES THE DATA PATH'S OWN DELAY
.subckt clk_fwd ck1g_ph dt4 dt3 dt2 dt1 dt0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0
+ c0p2 c0p1 c0p0 c0n2 c0n1 c0n0 c1p2 c1p1 c1p0 c1n2 c1n1 c1n0
+ c2p2 c2p1 c2p0 c2n2 c2n1 c2n0 c3p2 c3p1 c3p0 c3n2 c3n1 c3n0
+ padp padn vdd vss
Xpattern vdd vss ck1g_ph dt4 dt3 dt2 dt1 dt0 ck_p ck_n vdd vss cursor_path
Xseg0 ck_p ck_n c0p2 c0p1 c0p0 c0n2 c0n1 c0n0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss clk_segment
Xseg1 ck_p ck_n c1p2 c1p1 c1p0 c1n2 c1n1 c1n0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss clk_segment
Xseg2 ck_p ck_n c2p2 c2p1 c2p0 c2n2 c2n1 c2n0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss clk_segment
Xseg3 ck_p ck_n c3p2 c3p1 c3p0 c3n2 c3n1 c3n0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 padp padn vdd vss clk_segment
Xpadp padp vdd vss io_pad
Xpadn padn vdd vss io_pad
.ends clk_fwd
