* tailored-write-phy block run: one sst_leg over both trim codes with its pad at vdd/2
.include header.spice
.include cells.spice

VS vs 0 {vdd}
VCODE code 0 0

* CODE BITS
Bbit5 bit5 0 v = floor(v(code)/32 + 0.001) - 2*floor(v(code)/64 + 0.001)
Bbit4 bit4 0 v = floor(v(code)/16 + 0.001) - 2*floor(v(code)/32 + 0.001)
Bbit3 bit3 0 v = floor(v(code)/8 + 0.001) - 2*floor(v(code)/16 + 0.001)
Bbit2 bit2 0 v = floor(v(code)/4 + 0.001) - 2*floor(v(code)/8 + 0.001)
Bbit1 bit1 0 v = floor(v(code)/2 + 0.001) - 2*floor(v(code)/4 + 0.001)
Bbit0 bit0 0 v = floor(v(code) + 0.001) - 2*floor(v(code)/2 + 0.001)

* ACTIVE-LOW PULL-UP CODE
Bpun5 pun5 0 v = {vdd}*(1 - v(bit5))
Bpun4 pun4 0 v = {vdd}*(1 - v(bit4))
Bpun3 pun3 0 v = {vdd}*(1 - v(bit3))
Bpun2 pun2 0 v = {vdd}*(1 - v(bit2))
Bpun1 pun1 0 v = {vdd}*(1 - v(bit1))
Bpun0 pun0 0 v = {vdd}*(1 - v(bit0))

* PULL-DOWN CODE
Bpd5 pd5 0 v = {vdd}*v(bit5)
Bpd4 pd4 0 v = {vdd}*v(bit4)
Bpd3 pd3 0 v = {vdd}*v(bit3)
Bpd2 pd2 0 v = {vdd}*v(bit2)
Bpd1 pd1 0 v = {vdd}*v(bit1)
Bpd0 pd0 0 v = {vdd}*v(bit0)

* PULL-UP ON, PULL-DOWN OFF
XUP 0 0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_up vs 0 sst_leg
VPAD_UP pad_up 0 {vdd/2}

* PULL-DOWN ON, PULL-UP OFF
XDOWN vs vs pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_down vs 0 sst_leg
VPAD_DOWN pad_down 0 {vdd/2}

.control
set num_threads=1
dc vcode 0 63 1
set wr_singlescale
set wr_vecnames
wrdata legs_wave.txt v(vs) v(pad_up) v(pad_down) i(vpad_up) i(vpad_down)
quit
.endc
.end
