* DRAM END: PADS, TERMINATIONS, CLOCK RECEIVER, EVEN AND ODD SAMPLERS
.subckt dram_end dqp dqn ckp ckn q_even q_odd clk clkb vdd vss
Xpaddp dqp vdd vss io_pad
Xpaddn dqn vdd vss io_pad
Xpadcp ckp vdd vss io_pad
Xpadcn ckn vdd vss io_pad
Xtermd dqp dqn vss rx_term
Xtermc ckp ckn vss rx_term
Xclkrx ckp ckn clk clkb vdd vss clk_rx
Xsaeven dqp dqn clk even_p even_n vdd vss strongarm
Xsaodd dqp dqn clkb odd_p odd_n vdd vss strongarm
Xsreven even_n even_p q_even q_even_b vdd vss sr_latch
Xsrodd odd_n odd_p q_odd q_odd_b vdd vss sr_latch
.ends dram_end
