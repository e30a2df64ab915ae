* ZQ CALIBRATION: REPLICA LEGS, REFERENCE, INPUT STEERING AND CHOPPED COMPARATOR
* The off-chip 200 ohm from zq to vdd is a board part and sits in the bench. high is the comparator
* decision held by the SR latch: 1 when the chop switch's out_a is above its out_b.
.subckt zq_cal zq pd_on pu_on swap strobe duty_on det_p det_n pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 high vdd vss

* REPLICA LEGS
* The pad replica's pull-up stays off. One leg instance carries both halves of the node replica, so
* the node sits at vdd/2 when the pull-up matches the pull-down.
Xpad zq vdd vss io_pad
Xenable pd_on pu_on zq_ng rep_pg rep_ng vdd vss zq_enable
Xzq_legs vdd zq_ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 zq vdd vss sst_leg legs=4   $ 200 ohm at the target, the off-chip value
Xrep_legs rep_pg rep_ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 replica vdd vss sst_leg legs=4   $ four legs each way, 100 ohm at the node

* REFERENCE AND INPUT STEERING
* A second chop switch steers: out_a is the pad while pu_on is low and the replica node while it is
* high, and out_b carries the other node to nothing but its own wire. The reference passes a third
* one with both inputs tied, so both comparator inputs sit behind the same two gates and take equal
* kickback when the strobe rises. With the reference behind one gate only, the kickback moved the pad
* side about 55 mV down against it at the decision, in both chop states, and the pull-down settled
* ten codes weak (note "ZQ comparator kickback").
* With duty_on high, one more pair of chop switches hands both comparator inputs to the duty
* detector bus, det_p on the + side, so each input still passes the same three gates.
Xref ref vdd vss vref_div
Xsteer zq replica pu_on compared idle vdd vss chop_switch
Xsteer_ref ref ref pu_on ref_steered idle_ref vdd vss chop_switch   $ matches the steering path
Xduty compared det_p duty_on picked idle_duty vdd vss chop_switch
Xduty_ref ref_steered det_n duty_on picked_ref idle_duty_ref vdd vss chop_switch   $ matches Xduty
Xchop picked picked_ref swap inp inn vdd vss chop_switch

* COMPARATOR AND HOLD
Xcompare inp inn strobe outp outn vdd vss strongarm
Xhold outn outp high high_b vdd vss sr_latch

* WIRE LOADS
Cw_replica replica vss 5f   $ 40 um of met2 from the replica legs to the steering switch
Cw_zq_route zq vss 5f   $ 40 um of met3 from the pad bus to the steering switch
Cw_compared compared vss 2f   $ 15 um of met1 between the two switches
Cw_ref_steered ref_steered vss 2f   $ same route as compared
Cw_picked picked vss 2f   $ 15 um of met1 between the duty switch and the chop switch
Cw_picked_ref picked_ref vss 2f   $ same route as picked
Cw_det_p det_p vss 10f   $ 80 um of met2 from the detector bus
Cw_det_n det_n vss 10f   $ same route as det_p
Cw_high high vss 4f   $ 30 um of met2 to the logic
.ends zq_cal
