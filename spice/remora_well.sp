.include array.sp
.include decoder.sp
.include read_timing.sp
.include well_bias.sp

.subckt remora_well clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 vdd vss

* ROW DECODER AND TIMING
xdec a0 a1 a2 a3 clk we sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vdd vss decoder
xtiming clk we rep sae vdd vss read_timing

* WELL BIAS
xwell code0 code1 code2 vpw vdd vss well_bias

* ARRAY
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl
+ pre_n clk we sae rep d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss vpw array
.ends remora_well
