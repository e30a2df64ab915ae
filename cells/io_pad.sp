.subckt io_pad pad vdd vss

* ESD TO VSS
Xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=64 perim=166.4   $ 4 stripes of 20 x 0.8 um, 1.66 A at 10 mA/um against 1.33 A of HBM 2 kV

* ESD TO VDD
Xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=64 perim=166.4   $ same stripes as the lower diode

* PAD METAL
* The plate is stood in by a MIM so that it follows the cap corners and stays linear.
Xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4   $ tops the pad up to 216 fF at ff

Cw_pad pad vss 3f   $ 25 um of met3 strap to the diodes
.ends
