* tdc_readout RTL in ngspice through d_cosim and Icarus; build/rtl holds the compiled design

.subckt tdc_readout_rtl clk rstn startck stopck qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11
+ qs12 qs13 qs14 qs15 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 rs0 rs1
+ rs2 rs3 fs0 fs1 fs2 fs3 rp0 rp1 rp2 rp3 fp0 fp1 fp2 fp3 code0 code1 code2 code3 code4 code5 code6
+ code7 code8 valid ovf
aread_in [clk rstn startck stopck qs15 qs14 qs13 qs12 qs11 qs10 qs9 qs8 qs7 qs6 qs5 qs4 qs3 qs2 qs1
+ qs0 qp15 qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0 rs3 rs2 rs1 rs0 fs3 fs2
+ fs1 fs0 rp3 rp2 rp1 rp0 fp3 fp2 fp1 fp0] [d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38
+ d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14
+ d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] read_in
aread [d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29
+ d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3
+ d2 d1 d0] [o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] read_rtl
aread_out [o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] [code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ovf] read_out
.model read_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model read_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_readout_cosim.vvp"] delay=10p
.model read_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends tdc_readout_rtl
