current bench: writes and reads alternating at 20 MHz
.include spice/remora_well.sp
.include trim/codes.spice

* SUPPLIES
* The macro's supply comes through its own series resistance and source, so the
* bench's buffers and loads stay out of the measured current.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench bench 0 {vdd}

* CLOCK AND CONTROLS
vclk clk_source 0 pwl(0 0 10.000n 0 10.100n {vdd} 35.000n {vdd} 35.100n 0 60.000n 0
+ 60.100n {vdd} 85.000n {vdd} 85.100n 0 110.000n 0 110.100n {vdd} 135.000n {vdd}
+ 135.100n 0 160.000n 0 160.100n {vdd} 185.000n {vdd} 185.100n 0 210.000n 0
+ 210.100n {vdd} 235.000n {vdd} 235.100n 0 260.000n 0 260.100n {vdd} 285.000n {vdd}
+ 285.100n 0 310.000n 0 310.100n {vdd} 335.000n {vdd} 335.100n 0 360.000n 0
+ 360.100n {vdd} 385.000n {vdd} 385.100n 0 410.000n 0 410.100n {vdd} 435.000n {vdd}
+ 435.100n 0 460.000n 0 460.100n {vdd} 485.000n {vdd} 485.100n 0 510.000n 0
+ 510.100n {vdd} 535.000n {vdd} 535.100n 0 560.000n 0 560.100n {vdd} 585.000n {vdd}
+ 585.100n 0 610.000n 0 610.100n {vdd} 635.000n {vdd} 635.100n 0 660.000n 0
+ 660.100n {vdd} 685.000n {vdd} 685.100n 0 710.000n 0 710.100n {vdd} 735.000n {vdd}
+ 735.100n 0 760.000n 0 760.100n {vdd} 785.000n {vdd} 785.100n 0 810.000n 0
+ 810.100n {vdd} 835.000n {vdd} 835.100n 0 860.000n 0 860.100n {vdd} 885.000n {vdd}
+ 885.100n 0 910.000n 0 910.100n {vdd} 935.000n {vdd} 935.100n 0 960.000n 0
+ 960.100n {vdd} 985.000n {vdd} 985.100n 0 1010.000n 0 1010.100n {vdd} 1035.000n {vdd}
+ 1035.100n 0 1060.000n 0 1060.100n {vdd} 1085.000n {vdd} 1085.100n 0 1110.000n 0
+ 1110.100n {vdd} 1135.000n {vdd} 1135.100n 0 1160.000n 0 1160.100n {vdd} 1185.000n {vdd}
+ 1185.100n 0 1210.000n 0 1210.100n {vdd} 1235.000n {vdd} 1235.100n 0 1260.000n 0
+ 1260.100n {vdd} 1285.000n {vdd} 1285.100n 0 1310.000n 0 1310.100n {vdd} 1335.000n {vdd}
+ 1335.100n 0)
xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 {vdd} 785.000n {vdd} 785.100n 0 835.000n 0 835.100n {vdd} 885.000n {vdd}
+ 885.100n 0 935.000n 0 935.100n {vdd} 985.000n {vdd} 985.100n 0 1035.000n 0
+ 1035.100n {vdd} 1085.000n {vdd} 1085.100n 0 1135.000n 0 1135.100n {vdd} 1185.000n {vdd}
+ 1185.100n 0 1235.000n 0 1235.100n {vdd} 1285.000n {vdd} 1285.100n 0)
xbufwe we_source 0 0 bench bench we sky130_fd_sc_hd__buf_2
va0 a0_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 859.000n {vdd} 859.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd}
+ 1059.100n 0 1159.000n 0 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufa0 a0_source 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
va1 a1_source 0 pwl(0 0 86.000n 0 86.100n {vdd} 186.000n {vdd} 186.100n 0 286.000n 0
+ 286.100n {vdd} 386.000n {vdd} 386.100n 0 486.000n 0 486.100n {vdd} 586.000n {vdd}
+ 586.100n 0 686.000n 0 686.100n {vdd} 859.000n {vdd} 859.100n 0 1059.000n 0
+ 1059.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufa1 a1_source 0 0 bench bench a1 sky130_fd_sc_hd__buf_2
va2 a2_source 0 pwl(0 0 186.000n 0 186.100n {vdd} 386.000n {vdd} 386.100n 0 586.000n 0
+ 586.100n {vdd} 859.000n {vdd} 859.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd}
+ 1059.100n 0 1159.000n 0 1159.100n {vdd})
xbufa2 a2_source 0 0 bench bench a2 sky130_fd_sc_hd__buf_2
va3 a3_source 0 pwl(0 0 386.000n 0 386.100n {vdd} 859.000n {vdd} 859.100n 0 1059.000n 0
+ 1059.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufa3 a3_source 0 0 bench bench a3 sky130_fd_sc_hd__buf_2
vd0 d0_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd0 d0_source 0 0 bench bench d0 sky130_fd_sc_hd__buf_2
vd1 d1_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd1 d1_source 0 0 bench bench d1 sky130_fd_sc_hd__buf_2
vd2 d2_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd2 d2_source 0 0 bench bench d2 sky130_fd_sc_hd__buf_2
vd3 d3_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd3 d3_source 0 0 bench bench d3 sky130_fd_sc_hd__buf_2
vd4 d4_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd4 d4_source 0 0 bench bench d4 sky130_fd_sc_hd__buf_2
vd5 d5_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd5 d5_source 0 0 bench bench d5 sky130_fd_sc_hd__buf_2
vd6 d6_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd6 d6_source 0 0 bench bench d6 sky130_fd_sc_hd__buf_2
vd7 d7_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd7 d7_source 0 0 bench bench d7 sky130_fd_sc_hd__buf_2
vd8 d8_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd8 d8_source 0 0 bench bench d8 sky130_fd_sc_hd__buf_2
vd9 d9_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd9 d9_source 0 0 bench bench d9 sky130_fd_sc_hd__buf_2
vd10 d10_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd10 d10_source 0 0 bench bench d10 sky130_fd_sc_hd__buf_2
vd11 d11_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd11 d11_source 0 0 bench bench d11 sky130_fd_sc_hd__buf_2
vd12 d12_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd12 d12_source 0 0 bench bench d12 sky130_fd_sc_hd__buf_2
vd13 d13_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd13 d13_source 0 0 bench bench d13 sky130_fd_sc_hd__buf_2
vd14 d14_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 959.000n {vdd} 959.100n 0 1059.000n 0 1059.100n {vdd} 1159.000n {vdd}
+ 1159.100n 0 1259.000n 0 1259.100n {vdd})
xbufd14 d14_source 0 0 bench bench d14 sky130_fd_sc_hd__buf_2
vd15 d15_source 0 pwl(0 {vdd} 59.000n {vdd} 59.100n 0 86.000n 0 86.100n {vdd} 159.000n {vdd}
+ 159.100n 0 186.000n 0 186.100n {vdd} 259.000n {vdd} 259.100n 0 286.000n 0
+ 286.100n {vdd} 359.000n {vdd} 359.100n 0 386.000n 0 386.100n {vdd} 459.000n {vdd}
+ 459.100n 0 486.000n 0 486.100n {vdd} 559.000n {vdd} 559.100n 0 586.000n 0
+ 586.100n {vdd} 659.000n {vdd} 659.100n 0 686.000n 0 686.100n {vdd} 759.000n {vdd}
+ 759.100n 0 959.000n 0 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0
+ 1159.100n {vdd} 1259.000n {vdd} 1259.100n 0)
xbufd15 d15_source 0 0 bench bench d15 sky130_fd_sc_hd__buf_2

* TRIM CODE
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
xbufcode0 code0_source 0 0 bench bench code0 sky130_fd_sc_hd__buf_2
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
xbufcode1 code1_source 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
vcode2 code2_source 0 {vdd*floor(code/4)}
xbufcode2 code2_source 0 0 bench bench code2 sky130_fd_sc_hd__buf_2

* MACRO
xdut clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 vdd 0 remora_well

* OUTPUT LOADS
xload0 q0 0 0 bench bench qb0 sky130_fd_sc_hd__inv_1
cload0 q0 0 10f
xload1 q1 0 0 bench bench qb1 sky130_fd_sc_hd__inv_1
cload1 q1 0 10f
xload2 q2 0 0 bench bench qb2 sky130_fd_sc_hd__inv_1
cload2 q2 0 10f
xload3 q3 0 0 bench bench qb3 sky130_fd_sc_hd__inv_1
cload3 q3 0 10f
xload4 q4 0 0 bench bench qb4 sky130_fd_sc_hd__inv_1
cload4 q4 0 10f
xload5 q5 0 0 bench bench qb5 sky130_fd_sc_hd__inv_1
cload5 q5 0 10f
xload6 q6 0 0 bench bench qb6 sky130_fd_sc_hd__inv_1
cload6 q6 0 10f
xload7 q7 0 0 bench bench qb7 sky130_fd_sc_hd__inv_1
cload7 q7 0 10f
xload8 q8 0 0 bench bench qb8 sky130_fd_sc_hd__inv_1
cload8 q8 0 10f
xload9 q9 0 0 bench bench qb9 sky130_fd_sc_hd__inv_1
cload9 q9 0 10f
xload10 q10 0 0 bench bench qb10 sky130_fd_sc_hd__inv_1
cload10 q10 0 10f
xload11 q11 0 0 bench bench qb11 sky130_fd_sc_hd__inv_1
cload11 q11 0 10f
xload12 q12 0 0 bench bench qb12 sky130_fd_sc_hd__inv_1
cload12 q12 0 10f
xload13 q13 0 0 bench bench qb13 sky130_fd_sc_hd__inv_1
cload13 q13 0 10f
xload14 q14 0 0 bench bench qb14 sky130_fd_sc_hd__inv_1
cload14 q14 0 10f
xload15 q15 0 0 bench bench qb15 sky130_fd_sc_hd__inv_1
cload15 q15 0 10f

.control
save v(supply) v(vdd) i(vsupply) v(clk) v(we) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.vpw) v(xdut.pre_n) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 1n 1360.0n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata macro.txt v(supply) v(vdd) i(vsupply) v(clk) v(we) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.vpw) v(xdut.pre_n) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
