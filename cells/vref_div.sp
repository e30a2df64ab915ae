.subckt vref_div ref vdd vss

* UPPER HALF
Xru1 vdd up1 vss sky130_fd_pr__res_high_po w=5.73 l=130.9   $ 7.5 kohm unit, 3000 um2 a half for 0.08 % ratio at 3 sigma
Xru2 up1 up2 vss sky130_fd_pr__res_high_po w=5.73 l=130.9
Xru3 up2 up3 vss sky130_fd_pr__res_high_po w=5.73 l=130.9
Xru4 up3 ref vss sky130_fd_pr__res_high_po w=5.73 l=130.9

* LOWER HALF
Xrd1 ref dn3 vss sky130_fd_pr__res_high_po w=5.73 l=130.9
Xrd2 dn3 dn2 vss sky130_fd_pr__res_high_po w=5.73 l=130.9
Xrd3 dn2 dn1 vss sky130_fd_pr__res_high_po w=5.73 l=130.9
Xrd4 dn1 vss vss sky130_fd_pr__res_high_po w=5.73 l=130.9

* DECOUPLING
Xcup ref vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ split to both rails so ref follows vdd/2 above 3 MHz
Xcdn ref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

Cw_up1 up1 vss 2f   $ 15 um of met1 between units
Cw_up2 up2 vss 2f
Cw_up3 up3 vss 2f
Cw_dn3 dn3 vss 2f
Cw_dn2 dn2 vss 2f
Cw_dn1 dn1 vss 2f
Cw_ref ref vss 10f   $ 80 um of met2 to the chop switch
.ends
