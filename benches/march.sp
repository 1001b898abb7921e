march bench: March C- over all 256 bits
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
+ 1335.100n 0 1360.000n 0 1360.100n {vdd} 1385.000n {vdd} 1385.100n 0 1410.000n 0
+ 1410.100n {vdd} 1435.000n {vdd} 1435.100n 0 1460.000n 0 1460.100n {vdd} 1485.000n {vdd}
+ 1485.100n 0 1510.000n 0 1510.100n {vdd} 1535.000n {vdd} 1535.100n 0 1560.000n 0
+ 1560.100n {vdd} 1585.000n {vdd} 1585.100n 0 1610.000n 0 1610.100n {vdd} 1635.000n {vdd}
+ 1635.100n 0 1660.000n 0 1660.100n {vdd} 1685.000n {vdd} 1685.100n 0 1710.000n 0
+ 1710.100n {vdd} 1735.000n {vdd} 1735.100n 0 1760.000n 0 1760.100n {vdd} 1785.000n {vdd}
+ 1785.100n 0 1810.000n 0 1810.100n {vdd} 1835.000n {vdd} 1835.100n 0 1860.000n 0
+ 1860.100n {vdd} 1885.000n {vdd} 1885.100n 0 1910.000n 0 1910.100n {vdd} 1935.000n {vdd}
+ 1935.100n 0 1960.000n 0 1960.100n {vdd} 1985.000n {vdd} 1985.100n 0 2010.000n 0
+ 2010.100n {vdd} 2035.000n {vdd} 2035.100n 0 2060.000n 0 2060.100n {vdd} 2085.000n {vdd}
+ 2085.100n 0 2110.000n 0 2110.100n {vdd} 2135.000n {vdd} 2135.100n 0 2160.000n 0
+ 2160.100n {vdd} 2185.000n {vdd} 2185.100n 0 2210.000n 0 2210.100n {vdd} 2235.000n {vdd}
+ 2235.100n 0 2260.000n 0 2260.100n {vdd} 2285.000n {vdd} 2285.100n 0 2310.000n 0
+ 2310.100n {vdd} 2335.000n {vdd} 2335.100n 0 2360.000n 0 2360.100n {vdd} 2385.000n {vdd}
+ 2385.100n 0 2410.000n 0 2410.100n {vdd} 2435.000n {vdd} 2435.100n 0 2460.000n 0
+ 2460.100n {vdd} 2485.000n {vdd} 2485.100n 0 2510.000n 0 2510.100n {vdd} 2535.000n {vdd}
+ 2535.100n 0 2560.000n 0 2560.100n {vdd} 2585.000n {vdd} 2585.100n 0 2610.000n 0
+ 2610.100n {vdd} 2635.000n {vdd} 2635.100n 0 2660.000n 0 2660.100n {vdd} 2685.000n {vdd}
+ 2685.100n 0 2710.000n 0 2710.100n {vdd} 2735.000n {vdd} 2735.100n 0 2760.000n 0
+ 2760.100n {vdd} 2785.000n {vdd} 2785.100n 0 2810.000n 0 2810.100n {vdd} 2835.000n {vdd}
+ 2835.100n 0 2860.000n 0 2860.100n {vdd} 2885.000n {vdd} 2885.100n 0 2910.000n 0
+ 2910.100n {vdd} 2935.000n {vdd} 2935.100n 0 2960.000n 0 2960.100n {vdd} 2985.000n {vdd}
+ 2985.100n 0 3010.000n 0 3010.100n {vdd} 3035.000n {vdd} 3035.100n 0 3060.000n 0
+ 3060.100n {vdd} 3085.000n {vdd} 3085.100n 0 3110.000n 0 3110.100n {vdd} 3135.000n {vdd}
+ 3135.100n 0 3160.000n 0 3160.100n {vdd} 3185.000n {vdd} 3185.100n 0 3210.000n 0
+ 3210.100n {vdd} 3235.000n {vdd} 3235.100n 0 3260.000n 0 3260.100n {vdd} 3285.000n {vdd}
+ 3285.100n 0 3310.000n 0 3310.100n {vdd} 3335.000n {vdd} 3335.100n 0 3360.000n 0
+ 3360.100n {vdd} 3385.000n {vdd} 3385.100n 0 3410.000n 0 3410.100n {vdd} 3435.000n {vdd}
+ 3435.100n 0 3460.000n 0 3460.100n {vdd} 3485.000n {vdd} 3485.100n 0 3510.000n 0
+ 3510.100n {vdd} 3535.000n {vdd} 3535.100n 0 3560.000n 0 3560.100n {vdd} 3585.000n {vdd}
+ 3585.100n 0 3610.000n 0 3610.100n {vdd} 3635.000n {vdd} 3635.100n 0 3660.000n 0
+ 3660.100n {vdd} 3685.000n {vdd} 3685.100n 0 3710.000n 0 3710.100n {vdd} 3735.000n {vdd}
+ 3735.100n 0 3760.000n 0 3760.100n {vdd} 3785.000n {vdd} 3785.100n 0 3810.000n 0
+ 3810.100n {vdd} 3835.000n {vdd} 3835.100n 0 3860.000n 0 3860.100n {vdd} 3885.000n {vdd}
+ 3885.100n 0 3910.000n 0 3910.100n {vdd} 3935.000n {vdd} 3935.100n 0 3960.000n 0
+ 3960.100n {vdd} 3985.000n {vdd} 3985.100n 0 4010.000n 0 4010.100n {vdd} 4035.000n {vdd}
+ 4035.100n 0 4060.000n 0 4060.100n {vdd} 4085.000n {vdd} 4085.100n 0 4110.000n 0
+ 4110.100n {vdd} 4135.000n {vdd} 4135.100n 0 4160.000n 0 4160.100n {vdd} 4185.000n {vdd}
+ 4185.100n 0 4210.000n 0 4210.100n {vdd} 4235.000n {vdd} 4235.100n 0 4260.000n 0
+ 4260.100n {vdd} 4285.000n {vdd} 4285.100n 0 4310.000n 0 4310.100n {vdd} 4335.000n {vdd}
+ 4335.100n 0 4360.000n 0 4360.100n {vdd} 4385.000n {vdd} 4385.100n 0 4410.000n 0
+ 4410.100n {vdd} 4435.000n {vdd} 4435.100n 0 4460.000n 0 4460.100n {vdd} 4485.000n {vdd}
+ 4485.100n 0 4510.000n 0 4510.100n {vdd} 4535.000n {vdd} 4535.100n 0 4560.000n 0
+ 4560.100n {vdd} 4585.000n {vdd} 4585.100n 0 4610.000n 0 4610.100n {vdd} 4635.000n {vdd}
+ 4635.100n 0 4660.000n 0 4660.100n {vdd} 4685.000n {vdd} 4685.100n 0 4710.000n 0
+ 4710.100n {vdd} 4735.000n {vdd} 4735.100n 0 4760.000n 0 4760.100n {vdd} 4785.000n {vdd}
+ 4785.100n 0 4810.000n 0 4810.100n {vdd} 4835.000n {vdd} 4835.100n 0 4860.000n 0
+ 4860.100n {vdd} 4885.000n {vdd} 4885.100n 0 4910.000n 0 4910.100n {vdd} 4935.000n {vdd}
+ 4935.100n 0 4960.000n 0 4960.100n {vdd} 4985.000n {vdd} 4985.100n 0 5010.000n 0
+ 5010.100n {vdd} 5035.000n {vdd} 5035.100n 0 5060.000n 0 5060.100n {vdd} 5085.000n {vdd}
+ 5085.100n 0 5110.000n 0 5110.100n {vdd} 5135.000n {vdd} 5135.100n 0 5160.000n 0
+ 5160.100n {vdd} 5185.000n {vdd} 5185.100n 0 5210.000n 0 5210.100n {vdd} 5235.000n {vdd}
+ 5235.100n 0 5260.000n 0 5260.100n {vdd} 5285.000n {vdd} 5285.100n 0 5310.000n 0
+ 5310.100n {vdd} 5335.000n {vdd} 5335.100n 0 5360.000n 0 5360.100n {vdd} 5385.000n {vdd}
+ 5385.100n 0 5410.000n 0 5410.100n {vdd} 5435.000n {vdd} 5435.100n 0 5460.000n 0
+ 5460.100n {vdd} 5485.000n {vdd} 5485.100n 0 5510.000n 0 5510.100n {vdd} 5535.000n {vdd}
+ 5535.100n 0 5560.000n 0 5560.100n {vdd} 5585.000n {vdd} 5585.100n 0 5610.000n 0
+ 5610.100n {vdd} 5635.000n {vdd} 5635.100n 0 5660.000n 0 5660.100n {vdd} 5685.000n {vdd}
+ 5685.100n 0 5710.000n 0 5710.100n {vdd} 5735.000n {vdd} 5735.100n 0 5760.000n 0
+ 5760.100n {vdd} 5785.000n {vdd} 5785.100n 0 5810.000n 0 5810.100n {vdd} 5835.000n {vdd}
+ 5835.100n 0 5860.000n 0 5860.100n {vdd} 5885.000n {vdd} 5885.100n 0 5910.000n 0
+ 5910.100n {vdd} 5935.000n {vdd} 5935.100n 0 5960.000n 0 5960.100n {vdd} 5985.000n {vdd}
+ 5985.100n 0 6010.000n 0 6010.100n {vdd} 6035.000n {vdd} 6035.100n 0 6060.000n 0
+ 6060.100n {vdd} 6085.000n {vdd} 6085.100n 0 6110.000n 0 6110.100n {vdd} 6135.000n {vdd}
+ 6135.100n 0 6160.000n 0 6160.100n {vdd} 6185.000n {vdd} 6185.100n 0 6210.000n 0
+ 6210.100n {vdd} 6235.000n {vdd} 6235.100n 0 6260.000n 0 6260.100n {vdd} 6285.000n {vdd}
+ 6285.100n 0 6310.000n 0 6310.100n {vdd} 6335.000n {vdd} 6335.100n 0 6360.000n 0
+ 6360.100n {vdd} 6385.000n {vdd} 6385.100n 0 6410.000n 0 6410.100n {vdd} 6435.000n {vdd}
+ 6435.100n 0 6460.000n 0 6460.100n {vdd} 6485.000n {vdd} 6485.100n 0 6510.000n 0
+ 6510.100n {vdd} 6535.000n {vdd} 6535.100n 0 6560.000n 0 6560.100n {vdd} 6585.000n {vdd}
+ 6585.100n 0 6610.000n 0 6610.100n {vdd} 6635.000n {vdd} 6635.100n 0 6660.000n 0
+ 6660.100n {vdd} 6685.000n {vdd} 6685.100n 0 6710.000n 0 6710.100n {vdd} 6735.000n {vdd}
+ 6735.100n 0 6760.000n 0 6760.100n {vdd} 6785.000n {vdd} 6785.100n 0 6810.000n 0
+ 6810.100n {vdd} 6835.000n {vdd} 6835.100n 0 6860.000n 0 6860.100n {vdd} 6885.000n {vdd}
+ 6885.100n 0 6910.000n 0 6910.100n {vdd} 6935.000n {vdd} 6935.100n 0 6960.000n 0
+ 6960.100n {vdd} 6985.000n {vdd} 6985.100n 0 7010.000n 0 7010.100n {vdd} 7035.000n {vdd}
+ 7035.100n 0 7060.000n 0 7060.100n {vdd} 7085.000n {vdd} 7085.100n 0 7110.000n 0
+ 7110.100n {vdd} 7135.000n {vdd} 7135.100n 0 7160.000n 0 7160.100n {vdd} 7185.000n {vdd}
+ 7185.100n 0 7210.000n 0 7210.100n {vdd} 7235.000n {vdd} 7235.100n 0 7260.000n 0
+ 7260.100n {vdd} 7285.000n {vdd} 7285.100n 0 7310.000n 0 7310.100n {vdd} 7335.000n {vdd}
+ 7335.100n 0 7360.000n 0 7360.100n {vdd} 7385.000n {vdd} 7385.100n 0 7410.000n 0
+ 7410.100n {vdd} 7435.000n {vdd} 7435.100n 0 7460.000n 0 7460.100n {vdd} 7485.000n {vdd}
+ 7485.100n 0 7510.000n 0 7510.100n {vdd} 7535.000n {vdd} 7535.100n 0 7560.000n 0
+ 7560.100n {vdd} 7585.000n {vdd} 7585.100n 0 7610.000n 0 7610.100n {vdd} 7635.000n {vdd}
+ 7635.100n 0 7660.000n 0 7660.100n {vdd} 7685.000n {vdd} 7685.100n 0 7710.000n 0
+ 7710.100n {vdd} 7735.000n {vdd} 7735.100n 0 7760.000n 0 7760.100n {vdd} 7785.000n {vdd}
+ 7785.100n 0 7810.000n 0 7810.100n {vdd} 7835.000n {vdd} 7835.100n 0 7860.000n 0
+ 7860.100n {vdd} 7885.000n {vdd} 7885.100n 0 7910.000n 0 7910.100n {vdd} 7935.000n {vdd}
+ 7935.100n 0 7960.000n 0 7960.100n {vdd} 7985.000n {vdd} 7985.100n 0 8010.000n 0
+ 8010.100n {vdd} 8035.000n {vdd} 8035.100n 0 8060.000n 0 8060.100n {vdd} 8085.000n {vdd}
+ 8085.100n 0 8110.000n 0 8110.100n {vdd} 8135.000n {vdd} 8135.100n 0 8160.000n 0
+ 8160.100n {vdd} 8185.000n {vdd} 8185.100n 0 8210.000n 0 8210.100n {vdd} 8235.000n {vdd}
+ 8235.100n 0 8260.000n 0 8260.100n {vdd} 8285.000n {vdd} 8285.100n 0 8310.000n 0
+ 8310.100n {vdd} 8335.000n {vdd} 8335.100n 0 8360.000n 0 8360.100n {vdd} 8385.000n {vdd}
+ 8385.100n 0 8410.000n 0 8410.100n {vdd} 8435.000n {vdd} 8435.100n 0 8460.000n 0
+ 8460.100n {vdd} 8485.000n {vdd} 8485.100n 0 8510.000n 0 8510.100n {vdd} 8535.000n {vdd}
+ 8535.100n 0 8560.000n 0 8560.100n {vdd} 8585.000n {vdd} 8585.100n 0 8610.000n 0
+ 8610.100n {vdd} 8635.000n {vdd} 8635.100n 0 8660.000n 0 8660.100n {vdd} 8685.000n {vdd}
+ 8685.100n 0 8710.000n 0 8710.100n {vdd} 8735.000n {vdd} 8735.100n 0 8760.000n 0
+ 8760.100n {vdd} 8785.000n {vdd} 8785.100n 0 8810.000n 0 8810.100n {vdd} 8835.000n {vdd}
+ 8835.100n 0)
xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 {vdd} 785.000n {vdd} 785.100n 0 835.000n 0 835.100n {vdd} 1635.000n {vdd}
+ 1635.100n 0 1685.000n 0 1685.100n {vdd} 1735.000n {vdd} 1735.100n 0 1785.000n 0
+ 1785.100n {vdd} 1835.000n {vdd} 1835.100n 0 1885.000n 0 1885.100n {vdd} 1935.000n {vdd}
+ 1935.100n 0 1985.000n 0 1985.100n {vdd} 2035.000n {vdd} 2035.100n 0 2085.000n 0
+ 2085.100n {vdd} 2135.000n {vdd} 2135.100n 0 2185.000n 0 2185.100n {vdd} 2235.000n {vdd}
+ 2235.100n 0 2285.000n 0 2285.100n {vdd} 2335.000n {vdd} 2335.100n 0 2385.000n 0
+ 2385.100n {vdd} 2435.000n {vdd} 2435.100n 0 2485.000n 0 2485.100n {vdd} 2535.000n {vdd}
+ 2535.100n 0 2585.000n 0 2585.100n {vdd} 2635.000n {vdd} 2635.100n 0 2685.000n 0
+ 2685.100n {vdd} 2735.000n {vdd} 2735.100n 0 2785.000n 0 2785.100n {vdd} 2835.000n {vdd}
+ 2835.100n 0 2885.000n 0 2885.100n {vdd} 2935.000n {vdd} 2935.100n 0 2985.000n 0
+ 2985.100n {vdd} 3035.000n {vdd} 3035.100n 0 3085.000n 0 3085.100n {vdd} 3135.000n {vdd}
+ 3135.100n 0 3185.000n 0 3185.100n {vdd} 3235.000n {vdd} 3235.100n 0 3285.000n 0
+ 3285.100n {vdd} 3335.000n {vdd} 3335.100n 0 3385.000n 0 3385.100n {vdd} 3435.000n {vdd}
+ 3435.100n 0 3485.000n 0 3485.100n {vdd} 3535.000n {vdd} 3535.100n 0 3585.000n 0
+ 3585.100n {vdd} 3635.000n {vdd} 3635.100n 0 3685.000n 0 3685.100n {vdd} 3735.000n {vdd}
+ 3735.100n 0 3785.000n 0 3785.100n {vdd} 3835.000n {vdd} 3835.100n 0 3885.000n 0
+ 3885.100n {vdd} 3935.000n {vdd} 3935.100n 0 3985.000n 0 3985.100n {vdd} 4035.000n {vdd}
+ 4035.100n 0 4085.000n 0 4085.100n {vdd} 4135.000n {vdd} 4135.100n 0 4185.000n 0
+ 4185.100n {vdd} 4235.000n {vdd} 4235.100n 0 4285.000n 0 4285.100n {vdd} 4335.000n {vdd}
+ 4335.100n 0 4385.000n 0 4385.100n {vdd} 4435.000n {vdd} 4435.100n 0 4485.000n 0
+ 4485.100n {vdd} 4535.000n {vdd} 4535.100n 0 4585.000n 0 4585.100n {vdd} 4635.000n {vdd}
+ 4635.100n 0 4685.000n 0 4685.100n {vdd} 4735.000n {vdd} 4735.100n 0 4785.000n 0
+ 4785.100n {vdd} 4835.000n {vdd} 4835.100n 0 4885.000n 0 4885.100n {vdd} 4935.000n {vdd}
+ 4935.100n 0 4985.000n 0 4985.100n {vdd} 5035.000n {vdd} 5035.100n 0 5085.000n 0
+ 5085.100n {vdd} 5135.000n {vdd} 5135.100n 0 5185.000n 0 5185.100n {vdd} 5235.000n {vdd}
+ 5235.100n 0 5285.000n 0 5285.100n {vdd} 5335.000n {vdd} 5335.100n 0 5385.000n 0
+ 5385.100n {vdd} 5435.000n {vdd} 5435.100n 0 5485.000n 0 5485.100n {vdd} 5535.000n {vdd}
+ 5535.100n 0 5585.000n 0 5585.100n {vdd} 5635.000n {vdd} 5635.100n 0 5685.000n 0
+ 5685.100n {vdd} 5735.000n {vdd} 5735.100n 0 5785.000n 0 5785.100n {vdd} 5835.000n {vdd}
+ 5835.100n 0 5885.000n 0 5885.100n {vdd} 5935.000n {vdd} 5935.100n 0 5985.000n 0
+ 5985.100n {vdd} 6035.000n {vdd} 6035.100n 0 6085.000n 0 6085.100n {vdd} 6135.000n {vdd}
+ 6135.100n 0 6185.000n 0 6185.100n {vdd} 6235.000n {vdd} 6235.100n 0 6285.000n 0
+ 6285.100n {vdd} 6335.000n {vdd} 6335.100n 0 6385.000n 0 6385.100n {vdd} 6435.000n {vdd}
+ 6435.100n 0 6485.000n 0 6485.100n {vdd} 6535.000n {vdd} 6535.100n 0 6585.000n 0
+ 6585.100n {vdd} 6635.000n {vdd} 6635.100n 0 6685.000n 0 6685.100n {vdd} 6735.000n {vdd}
+ 6735.100n 0 6785.000n 0 6785.100n {vdd} 6835.000n {vdd} 6835.100n 0 6885.000n 0
+ 6885.100n {vdd} 6935.000n {vdd} 6935.100n 0 6985.000n 0 6985.100n {vdd} 7035.000n {vdd}
+ 7035.100n 0 7085.000n 0 7085.100n {vdd} 7135.000n {vdd} 7135.100n 0 7185.000n 0
+ 7185.100n {vdd} 7235.000n {vdd} 7235.100n 0 7285.000n 0 7285.100n {vdd} 7335.000n {vdd}
+ 7335.100n 0 7385.000n 0 7385.100n {vdd} 7435.000n {vdd} 7435.100n 0 7485.000n 0
+ 7485.100n {vdd} 7535.000n {vdd} 7535.100n 0 7585.000n 0 7585.100n {vdd} 7635.000n {vdd}
+ 7635.100n 0 7685.000n 0 7685.100n {vdd} 7735.000n {vdd} 7735.100n 0 7785.000n 0
+ 7785.100n {vdd} 7835.000n {vdd} 7835.100n 0 7885.000n 0 7885.100n {vdd} 7935.000n {vdd}
+ 7935.100n 0 7985.000n 0 7985.100n {vdd} 8035.000n {vdd} 8035.100n 0)
xbufwe we_source 0 0 bench bench we sky130_fd_sc_hd__buf_2
va0 a0_source 0 pwl(0 0 59.000n 0 59.100n {vdd} 86.000n {vdd} 86.100n 0 159.000n 0
+ 159.100n {vdd} 186.000n {vdd} 186.100n 0 259.000n 0 259.100n {vdd} 286.000n {vdd}
+ 286.100n 0 359.000n 0 359.100n {vdd} 386.000n {vdd} 386.100n 0 459.000n 0
+ 459.100n {vdd} 486.000n {vdd} 486.100n 0 559.000n 0 559.100n {vdd} 586.000n {vdd}
+ 586.100n 0 659.000n 0 659.100n {vdd} 686.000n {vdd} 686.100n 0 759.000n 0
+ 759.100n {vdd} 859.000n {vdd} 859.100n 0 886.000n 0 886.100n {vdd} 959.000n {vdd}
+ 959.100n 0 986.000n 0 986.100n {vdd} 1059.000n {vdd} 1059.100n 0 1086.000n 0
+ 1086.100n {vdd} 1159.000n {vdd} 1159.100n 0 1186.000n 0 1186.100n {vdd} 1259.000n {vdd}
+ 1259.100n 0 1286.000n 0 1286.100n {vdd} 1359.000n {vdd} 1359.100n 0 1386.000n 0
+ 1386.100n {vdd} 1459.000n {vdd} 1459.100n 0 1486.000n 0 1486.100n {vdd} 1559.000n {vdd}
+ 1559.100n 0 1586.000n 0 1586.100n {vdd} 1659.000n {vdd} 1659.100n 0 1759.000n 0
+ 1759.100n {vdd} 1859.000n {vdd} 1859.100n 0 1959.000n 0 1959.100n {vdd} 2059.000n {vdd}
+ 2059.100n 0 2159.000n 0 2159.100n {vdd} 2259.000n {vdd} 2259.100n 0 2359.000n 0
+ 2359.100n {vdd} 2459.000n {vdd} 2459.100n 0 2559.000n 0 2559.100n {vdd} 2659.000n {vdd}
+ 2659.100n 0 2759.000n 0 2759.100n {vdd} 2859.000n {vdd} 2859.100n 0 2959.000n 0
+ 2959.100n {vdd} 3059.000n {vdd} 3059.100n 0 3159.000n 0 3159.100n {vdd} 3259.000n {vdd}
+ 3259.100n 0 3359.000n 0 3359.100n {vdd} 3459.000n {vdd} 3459.100n 0 3559.000n 0
+ 3559.100n {vdd} 3659.000n {vdd} 3659.100n 0 3759.000n 0 3759.100n {vdd} 3859.000n {vdd}
+ 3859.100n 0 3959.000n 0 3959.100n {vdd} 4059.000n {vdd} 4059.100n 0 4159.000n 0
+ 4159.100n {vdd} 4259.000n {vdd} 4259.100n 0 4359.000n 0 4359.100n {vdd} 4459.000n {vdd}
+ 4459.100n 0 4559.000n 0 4559.100n {vdd} 4659.000n {vdd} 4659.100n 0 4759.000n 0
+ 4759.100n {vdd} 4959.000n {vdd} 4959.100n 0 5059.000n 0 5059.100n {vdd} 5159.000n {vdd}
+ 5159.100n 0 5259.000n 0 5259.100n {vdd} 5359.000n {vdd} 5359.100n 0 5459.000n 0
+ 5459.100n {vdd} 5559.000n {vdd} 5559.100n 0 5659.000n 0 5659.100n {vdd} 5759.000n {vdd}
+ 5759.100n 0 5859.000n 0 5859.100n {vdd} 5959.000n {vdd} 5959.100n 0 6059.000n 0
+ 6059.100n {vdd} 6159.000n {vdd} 6159.100n 0 6259.000n 0 6259.100n {vdd} 6359.000n {vdd}
+ 6359.100n 0 6459.000n 0 6459.100n {vdd} 6559.000n {vdd} 6559.100n 0 6659.000n 0
+ 6659.100n {vdd} 6759.000n {vdd} 6759.100n 0 6859.000n 0 6859.100n {vdd} 6959.000n {vdd}
+ 6959.100n 0 7059.000n 0 7059.100n {vdd} 7159.000n {vdd} 7159.100n 0 7259.000n 0
+ 7259.100n {vdd} 7359.000n {vdd} 7359.100n 0 7459.000n 0 7459.100n {vdd} 7559.000n {vdd}
+ 7559.100n 0 7659.000n 0 7659.100n {vdd} 7759.000n {vdd} 7759.100n 0 7859.000n 0
+ 7859.100n {vdd} 7959.000n {vdd} 7959.100n 0 8086.000n 0 8086.100n {vdd} 8159.000n {vdd}
+ 8159.100n 0 8186.000n 0 8186.100n {vdd} 8259.000n {vdd} 8259.100n 0 8286.000n 0
+ 8286.100n {vdd} 8359.000n {vdd} 8359.100n 0 8386.000n 0 8386.100n {vdd} 8459.000n {vdd}
+ 8459.100n 0 8486.000n 0 8486.100n {vdd} 8559.000n {vdd} 8559.100n 0 8586.000n 0
+ 8586.100n {vdd} 8659.000n {vdd} 8659.100n 0 8686.000n 0 8686.100n {vdd} 8759.000n {vdd}
+ 8759.100n 0 8786.000n 0 8786.100n {vdd})
xbufa0 a0_source 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
va1 a1_source 0 pwl(0 0 86.000n 0 86.100n {vdd} 186.000n {vdd} 186.100n 0 286.000n 0
+ 286.100n {vdd} 386.000n {vdd} 386.100n 0 486.000n 0 486.100n {vdd} 586.000n {vdd}
+ 586.100n 0 686.000n 0 686.100n {vdd} 859.000n {vdd} 859.100n 0 959.000n 0
+ 959.100n {vdd} 1059.000n {vdd} 1059.100n 0 1159.000n 0 1159.100n {vdd} 1259.000n {vdd}
+ 1259.100n 0 1359.000n 0 1359.100n {vdd} 1459.000n {vdd} 1459.100n 0 1559.000n 0
+ 1559.100n {vdd} 1659.000n {vdd} 1659.100n 0 1859.000n 0 1859.100n {vdd} 2059.000n {vdd}
+ 2059.100n 0 2259.000n 0 2259.100n {vdd} 2459.000n {vdd} 2459.100n 0 2659.000n 0
+ 2659.100n {vdd} 2859.000n {vdd} 2859.100n 0 3059.000n 0 3059.100n {vdd} 3259.000n {vdd}
+ 3259.100n 0 3459.000n 0 3459.100n {vdd} 3659.000n {vdd} 3659.100n 0 3859.000n 0
+ 3859.100n {vdd} 4059.000n {vdd} 4059.100n 0 4259.000n 0 4259.100n {vdd} 4459.000n {vdd}
+ 4459.100n 0 4659.000n 0 4659.100n {vdd} 5059.000n {vdd} 5059.100n 0 5259.000n 0
+ 5259.100n {vdd} 5459.000n {vdd} 5459.100n 0 5659.000n 0 5659.100n {vdd} 5859.000n {vdd}
+ 5859.100n 0 6059.000n 0 6059.100n {vdd} 6259.000n {vdd} 6259.100n 0 6459.000n 0
+ 6459.100n {vdd} 6659.000n {vdd} 6659.100n 0 6859.000n 0 6859.100n {vdd} 7059.000n {vdd}
+ 7059.100n 0 7259.000n 0 7259.100n {vdd} 7459.000n {vdd} 7459.100n 0 7659.000n 0
+ 7659.100n {vdd} 7859.000n {vdd} 7859.100n 0 8159.000n 0 8159.100n {vdd} 8259.000n {vdd}
+ 8259.100n 0 8359.000n 0 8359.100n {vdd} 8459.000n {vdd} 8459.100n 0 8559.000n 0
+ 8559.100n {vdd} 8659.000n {vdd} 8659.100n 0 8759.000n 0 8759.100n {vdd})
xbufa1 a1_source 0 0 bench bench a1 sky130_fd_sc_hd__buf_2
va2 a2_source 0 pwl(0 0 186.000n 0 186.100n {vdd} 386.000n {vdd} 386.100n 0 586.000n 0
+ 586.100n {vdd} 859.000n {vdd} 859.100n 0 1059.000n 0 1059.100n {vdd} 1259.000n {vdd}
+ 1259.100n 0 1459.000n 0 1459.100n {vdd} 1659.000n {vdd} 1659.100n 0 2059.000n 0
+ 2059.100n {vdd} 2459.000n {vdd} 2459.100n 0 2859.000n 0 2859.100n {vdd} 3259.000n {vdd}
+ 3259.100n 0 3659.000n 0 3659.100n {vdd} 4059.000n {vdd} 4059.100n 0 4459.000n 0
+ 4459.100n {vdd} 5259.000n {vdd} 5259.100n 0 5659.000n 0 5659.100n {vdd} 6059.000n {vdd}
+ 6059.100n 0 6459.000n 0 6459.100n {vdd} 6859.000n {vdd} 6859.100n 0 7259.000n 0
+ 7259.100n {vdd} 7659.000n {vdd} 7659.100n 0 8259.000n 0 8259.100n {vdd} 8459.000n {vdd}
+ 8459.100n 0 8659.000n 0 8659.100n {vdd})
xbufa2 a2_source 0 0 bench bench a2 sky130_fd_sc_hd__buf_2
va3 a3_source 0 pwl(0 0 386.000n 0 386.100n {vdd} 859.000n {vdd} 859.100n 0 1259.000n 0
+ 1259.100n {vdd} 1659.000n {vdd} 1659.100n 0 2459.000n 0 2459.100n {vdd} 3259.000n {vdd}
+ 3259.100n 0 4059.000n 0 4059.100n {vdd} 5659.000n {vdd} 5659.100n 0 6459.000n 0
+ 6459.100n {vdd} 7259.000n {vdd} 7259.100n 0 8459.000n 0 8459.100n {vdd})
xbufa3 a3_source 0 0 bench bench a3 sky130_fd_sc_hd__buf_2
vd0 d0_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd0 d0_source 0 0 bench bench d0 sky130_fd_sc_hd__buf_2
vd1 d1_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd1 d1_source 0 0 bench bench d1 sky130_fd_sc_hd__buf_2
vd2 d2_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd2 d2_source 0 0 bench bench d2 sky130_fd_sc_hd__buf_2
vd3 d3_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd3 d3_source 0 0 bench bench d3 sky130_fd_sc_hd__buf_2
vd4 d4_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd4 d4_source 0 0 bench bench d4 sky130_fd_sc_hd__buf_2
vd5 d5_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd5 d5_source 0 0 bench bench d5 sky130_fd_sc_hd__buf_2
vd6 d6_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd6 d6_source 0 0 bench bench d6 sky130_fd_sc_hd__buf_2
vd7 d7_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd7 d7_source 0 0 bench bench d7 sky130_fd_sc_hd__buf_2
vd8 d8_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd8 d8_source 0 0 bench bench d8 sky130_fd_sc_hd__buf_2
vd9 d9_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd9 d9_source 0 0 bench bench d9 sky130_fd_sc_hd__buf_2
vd10 d10_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd10 d10_source 0 0 bench bench d10 sky130_fd_sc_hd__buf_2
vd11 d11_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd11 d11_source 0 0 bench bench d11 sky130_fd_sc_hd__buf_2
vd12 d12_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd12 d12_source 0 0 bench bench d12 sky130_fd_sc_hd__buf_2
vd13 d13_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd13 d13_source 0 0 bench bench d13 sky130_fd_sc_hd__buf_2
vd14 d14_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
xbufd14 d14_source 0 0 bench bench d14 sky130_fd_sc_hd__buf_2
vd15 d15_source 0 pwl(0 {vdd} 859.000n {vdd} 859.100n 0 1686.000n 0 1686.100n {vdd} 3286.000n {vdd}
+ 3286.100n 0 4886.000n 0 4886.100n {vdd} 6486.000n {vdd} 6486.100n 0)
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
tran 1n 8860.0n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata macro.txt v(supply) v(vdd) i(vsupply) v(clk) v(we) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.vpw) v(xdut.pre_n) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
