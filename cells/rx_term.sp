.subckt rx_term inp inn vss

* P HALF
Xrp1 inp tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245   $ 200 ohm unit, one head of 59 ohm included
Xrp2 inp tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245
Xrp3 inp tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245
Xrp4 inp tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245

* N HALF
Xrn1 inn tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245
Xrn2 inn tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245
Xrn3 inn tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245
Xrn4 inn tap vss sky130_fd_pr__res_high_po w=5.73 l=2.245

* CENTRE TAP
Xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36   $ 6 x 6 array, common-mode corner under 143 MHz at ff

Cw_tap tap vss 15f   $ 120 um of met3 from the halves to the array
.ends
