.subckt well_bias code0 code1 code2 vpw vdd vss

* CODE DECODE
* standby is high only at code 0 and cuts the ladder through the header. Static, so minimum devices.
xnor_p0 nor_a code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnor_p1 nor_b code1 nor_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnor_p2 standby code2 nor_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnor_n0 standby code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnor_n1 standby code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnor_n2 standby code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* COMPLEMENTS
* static pins, so minimum inverters
xinv_p0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv_n0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv_p1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv_n1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv_p2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv_n2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* HEADER
* L 0.25 keeps the header on at 0.9 V and off at ff. With 0.9 V of gate drive at fs, 0 C the
* kit's pfet sits near its threshold, and 16 um gives about 10 kOhm at L 0.25 against 33 kOhm at
* L 0.35, while at L 0.15 it leaks about 24 nA/um off at ff, 70 C. 32 um drops about 17 mV at
* 0.9 V (3 mV at tap 7) and leaks about 10 pA at ff.
xhead top standby vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 as=9.28 ad=9.28 ps=64.58 pd=64.58

* LADDER
* 0.35 x 4.5 um units of about 5.4 kOhm, 39 of them draw 10 uA at 1.95 V. The unit is set by the
* array's forward current at code 7 (0.6 uA at ff, 70 C), which sags tap 7 through the 30 kOhm seen
* there and leaves 19 mV of error against the 25 mV limit. Units of 9 um left 28 mV.
xr1 tap1 vss vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr8 tap8 tap7 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr9 tap9 tap8 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr10 tap10 tap9 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr11 tap11 tap10 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr12 tap12 tap11 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr13 tap13 tap12 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr14 tap14 tap13 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr15 tap15 tap14 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr16 tap16 tap15 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr17 tap17 tap16 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr18 tap18 tap17 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr19 tap19 tap18 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr20 tap20 tap19 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr21 tap21 tap20 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr22 tap22 tap21 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr23 tap23 tap22 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr24 tap24 tap23 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr25 tap25 tap24 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr26 tap26 tap25 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr27 tap27 tap26 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr28 tap28 tap27 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr29 tap29 tap28 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr30 tap30 tap29 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr31 tap31 tap30 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr32 tap32 tap31 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr33 tap33 tap32 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr34 tap34 tap33 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr35 tap35 tap34 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr36 tap36 tap35 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr37 tap37 tap36 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr38 tap38 tap37 vss sky130_fd_pr__res_high_po_0p35 l=4.5
xr39 top tap38 vss sky130_fd_pr__res_high_po_0p35 l=4.5

* SELECTOR
* The tree has nfets only. The taps sit at 0 to 350 mV, below the pfet's threshold at every
* corner and supply, so a pfet beside each nfet would pass nothing and only leak at code 0.
* At fs, 0 C and 0.9 V the gates have about 0.74 V of drive against a cold threshold, and 8 um
* keeps each level near 6 kOhm there, small beside the 31 kOhm of tap 7 that sets most of the
* settling.
xtn_tap0 vss code0_b pair0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap1 tap1 code0 pair0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap2 tap2 code0_b pair1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap3 tap3 code0 pair1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap4 tap4 code0_b pair2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap5 tap5 code0 pair2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap6 tap6 code0_b pair3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_tap7 tap7 code0 pair3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_pair0 pair0 code1_b quad0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_pair1 pair1 code1 quad0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_pair2 pair2 code1_b quad1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_pair3 pair3 code1 quad1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_quad0 quad0 code2_b vpw vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtn_quad1 quad1 code2 vpw vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* DECOUPLING
* Twenty 23 x 23 um plates give 21.5 pF, 18.8 pF at the low cap corner. Twelve let the well dip
* 18.1 mV in the checkerboard's writes with ss devices and low passives (1.6 V, 70 C), against a
* 15 mV limit, once the extracted bitlines coupled about 1.6 fF each into it. Twenty leave 11.8 mV
* there. More plates would slow the settling after a code change, already about 2.5 us.
xc0 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc1 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc2 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc3 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc4 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc5 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc6 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc7 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc8 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc9 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc10 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc11 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc12 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc13 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc14 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc15 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc16 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc17 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc18 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc19 vpw vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends well_bias
