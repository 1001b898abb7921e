clock limits: writes and reads with a short high phase, then with a short low phase
.include spice/remora_well.sp
.include trim/codes.spice

* Five cycles: word 0 written with ones, word 1 with zeros, then words 0, 1 and 0 read. Inputs change
* halfway through each low phase. The high and low times are swept by alterparam, one at a time.
.param high = 25n
.param low = 25n
.param period = {high + low}
.param t0 = 10n

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench bench 0 {vdd}

* INPUTS
vclk clk_source 0 pwl(0 0 {t0} 0 {t0 + 0.1n} {vdd} {t0 + high} {vdd} {t0 + high + 0.1n} 0
+ {t0 + period} 0 {t0 + period + 0.1n} {vdd} {t0 + period + high} {vdd} {t0 + period + high + 0.1n} 0
+ {t0 + 2*period} 0 {t0 + 2*period + 0.1n} {vdd} {t0 + 2*period + high} {vdd} {t0 + 2*period + high + 0.1n} 0
+ {t0 + 3*period} 0 {t0 + 3*period + 0.1n} {vdd} {t0 + 3*period + high} {vdd} {t0 + 3*period + high + 0.1n} 0
+ {t0 + 4*period} 0 {t0 + 4*period + 0.1n} {vdd} {t0 + 4*period + high} {vdd} {t0 + 4*period + high + 0.1n} 0)
xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 {vdd} {t0 + 2*period - low/2} {vdd} {t0 + 2*period - low/2 + 0.1n} 0)
xbufwe we_source 0 0 bench bench we sky130_fd_sc_hd__buf_2
va0 a0_source 0 pwl(0 0 {t0 + period - low/2} 0 {t0 + period - low/2 + 0.1n} {vdd}
+ {t0 + 2*period - low/2} {vdd} {t0 + 2*period - low/2 + 0.1n} 0
+ {t0 + 3*period - low/2} 0 {t0 + 3*period - low/2 + 0.1n} {vdd}
+ {t0 + 4*period - low/2} {vdd} {t0 + 4*period - low/2 + 0.1n} 0)
xbufa0 a0_source 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
vd d_source 0 pwl(0 {vdd} {t0 + period - low/2} {vdd} {t0 + period - low/2 + 0.1n} 0)
xbufd d_source 0 0 bench bench d sky130_fd_sc_hd__buf_2
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
xbufcode0 code0_source 0 0 bench bench code0 sky130_fd_sc_hd__buf_2
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
xbufcode1 code1_source 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
vcode2 code2_source 0 {vdd*floor(code/4)}
xbufcode2 code2_source 0 0 bench bench code2 sky130_fd_sc_hd__buf_2

* MACRO
xdut clk we a0 0 0 0 d d d d d d d d d d d d d d d d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 vdd 0 remora_well

* OUTPUT LOADS
xload0 q0 0 0 bench bench qb0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 bench bench qb1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 bench bench qb2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 bench bench qb3 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 bench bench qb4 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 bench bench qb5 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 bench bench qb6 sky130_fd_sc_hd__inv_1
xload7 q7 0 0 bench bench qb7 sky130_fd_sc_hd__inv_1
xload8 q8 0 0 bench bench qb8 sky130_fd_sc_hd__inv_1
xload9 q9 0 0 bench bench qb9 sky130_fd_sc_hd__inv_1
xload10 q10 0 0 bench bench qb10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 bench bench qb11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 bench bench qb12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 bench bench qb13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 bench bench qb14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 bench bench qb15 sky130_fd_sc_hd__inv_1
cload0 q0 0 10f
cload1 q1 0 10f
cload2 q2 0 10f
cload3 q3 0 10f
cload4 q4 0 10f
cload5 q5 0 10f
cload6 q6 0 10f
cload7 q7 0 10f
cload8 q8 0 10f
cload9 q9 0 10f
cload10 q10 0 10f
cload11 q11 0 10f
cload12 q12 0 10f
cload13 q13 0 10f
cload14 q14 0 10f
cload15 q15 0 10f

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Q is sampled 0.5 ns before CLK rises after each of the three reads, which return ones, zeros, ones.
* SHORT HIGH PHASE
foreach value 6e-9 4e-9 3e-9 2.5e-9 2e-9 1.5e-9
  alterparam high = 25e-9
  alterparam low = 25e-9
  alterparam high = $value
  reset
  let period = 25e-9 + $value
  let stop = 10e-9 + 5*period
  tran 20p $&stop 0 100p
  let errors = 0
  let cycle = 2
  while cycle < 5
    let expected = v(vdd)[0]*(cycle ne 3)
    let sample = 10e-9 + (cycle + 1)*period - 0.5e-9
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran found find v(q$bit) at=$&sample
      if abs(found - expected) > v(vdd)[0]/2
        let errors = errors + 1
      end
    end
    let cycle = cycle + 1
  end
  let time_ns = 1e9*$value
  echo "high time $&time_ns ns: $&errors wrong bits"
end

* SHORT LOW PHASE
foreach value 10e-9 6e-9 4e-9 3e-9 2e-9 1e-9
  alterparam high = 25e-9
  alterparam low = 25e-9
  alterparam low = $value
  reset
  let period = 25e-9 + $value
  let stop = 10e-9 + 5*period
  tran 20p $&stop 0 100p
  let errors = 0
  let cycle = 2
  while cycle < 5
    let expected = v(vdd)[0]*(cycle ne 3)
    let sample = 10e-9 + (cycle + 1)*period - 0.5e-9
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran found find v(q$bit) at=$&sample
      if abs(found - expected) > v(vdd)[0]/2
        let errors = errors + 1
      end
    end
    let cycle = cycle + 1
  end
  let time_ns = 1e9*$value
  echo "low time $&time_ns ns: $&errors wrong bits"
end
.endc
.end
