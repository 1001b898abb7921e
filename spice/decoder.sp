.subckt decoder a0 a1 a2 a3 clk we sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vdd vss

* Every pfet is drawn at L 0.18. The word-line drivers, predecode inverters and PRE_N driver sit
* off in standby, and at ff, 70 C the kit's pfet leaks 30 nA/um at L 0.15 against 0.64 nA/um at
* L 0.18, for 7 % less drive.

* ADDRESS INVERTERS
* each complement drives two predecode gates
xpa0 a0_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna0 a0_n a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa1 a1_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna1 a1_n a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa2 a2_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna2 a2_n a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa3 a3_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna3 a3_n a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* LOW PREDECODER
* CLK sits next to the output of each NAND3 so the line follows the clock edge.
* 3 x 0.42 um in the stack gives the pull-down of a unit inverter
xplow0a low0_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow0b low0_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow0c low0_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnlow0a low0_n clk low0_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow0b low0_s1 a1_n low0_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow0c low0_s2 a0_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xplow1a low1_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow1b low1_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow1c low1_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnlow1a low1_n clk low1_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow1b low1_s1 a1_n low1_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow1c low1_s2 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xplow2a low2_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow2b low2_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow2c low2_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnlow2a low2_n clk low2_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow2b low2_s1 a1 low2_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow2c low2_s2 a0_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xplow3a low3_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow3b low3_n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xplow3c low3_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnlow3a low3_n clk low3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow3b low3_s1 a1 low3_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnlow3c low3_s2 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
* WORD-LINE CUT
* The low lines are NOR gates of the predecode and SAE, so SAE ends a read's word line two
* stages later. In writes SAE stays low and they act as inverters. The series pfets are twice the
* 2 um that charges four row inputs and the wire within the 0.6 ns budget.
xplow0 low0_c low0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcut0 low0 sae low0_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnlow0 low0 low0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncut0 low0 sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplow1 low1_c low1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcut1 low1 sae low1_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnlow1 low1 low1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncut1 low1 sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplow2 low2_c low2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcut2 low2 sae low2_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnlow2 low2 low2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncut2 low2 sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplow3 low3_c low3_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcut3 low3 sae low3_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnlow3 low3 low3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncut3 low3 sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* HIGH PREDECODER
* Not clocked. The old group must switch off before CLK rises, so this path sets the
* address set-up time (0.25 ns at tt and ff in the decoder timing bench).
xphigh0a high0_n a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphigh0b high0_n a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhigh0a high0_n a3_n high0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhigh0b high0_s a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xphigh1a high1_n a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphigh1b high1_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhigh1a high1_n a3_n high1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhigh1b high1_s a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xphigh2a high2_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphigh2b high2_n a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhigh2a high2_n a3 high2_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhigh2b high2_s a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xphigh3a high3_n a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphigh3b high3_n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhigh3a high3_n a3 high3_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhigh3b high3_s a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xphigh0 high0 high0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnhigh0 high0 high0_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
xphigh1 high1 high1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnhigh1 high1 high1_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
xphigh2 high2 high2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnhigh2 high2 high2_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
xphigh3 high3 high3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnhigh3 high3 high3_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86

* ROWS
* NAND2 with the clocked low line next to the output, 1.26 um per stack device.
* Driver of 3/1.5 um sets the word line edge into 32 access gates and wire
xprow0a row0_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow0b row0_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow0a row0_n low0 row0_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow0b row0_s high0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl0 wl0 row0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl0 wl0 row0_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow1a row1_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow1b row1_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow1a row1_n low1 row1_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow1b row1_s high0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl1 wl1 row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl1 wl1 row1_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow2a row2_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow2b row2_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow2a row2_n low2 row2_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow2b row2_s high0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl2 wl2 row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl2 wl2 row2_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow3a row3_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow3b row3_n high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow3a row3_n low3 row3_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow3b row3_s high0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl3 wl3 row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl3 wl3 row3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow4a row4_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow4b row4_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow4a row4_n low0 row4_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow4b row4_s high1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl4 wl4 row4_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl4 wl4 row4_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow5a row5_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow5b row5_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow5a row5_n low1 row5_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow5b row5_s high1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl5 wl5 row5_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl5 wl5 row5_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow6a row6_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow6b row6_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow6a row6_n low2 row6_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow6b row6_s high1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl6 wl6 row6_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl6 wl6 row6_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow7a row7_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow7b row7_n high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow7a row7_n low3 row7_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow7b row7_s high1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl7 wl7 row7_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl7 wl7 row7_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow8a row8_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow8b row8_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow8a row8_n low0 row8_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow8b row8_s high2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl8 wl8 row8_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl8 wl8 row8_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow9a row9_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow9b row9_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow9a row9_n low1 row9_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow9b row9_s high2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl9 wl9 row9_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl9 wl9 row9_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow10a row10_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow10b row10_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow10a row10_n low2 row10_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow10b row10_s high2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl10 wl10 row10_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl10 wl10 row10_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow11a row11_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow11b row11_n high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow11a row11_n low3 row11_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow11b row11_s high2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl11 wl11 row11_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl11 wl11 row11_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow12a row12_n low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow12b row12_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow12a row12_n low0 row12_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow12b row12_s high3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl12 wl12 row12_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl12 wl12 row12_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow13a row13_n low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow13b row13_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow13a row13_n low1 row13_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow13b row13_s high3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl13 wl13 row13_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl13 wl13 row13_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow14a row14_n low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow14b row14_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow14a row14_n low2 row14_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow14b row14_s high3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl14 wl14 row14_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl14 wl14 row14_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xprow15a row15_n low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xprow15b row15_n high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnrow15a row15_n low3 row15_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnrow15b row15_s high3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpwl15 wl15 row15_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnwl15 wl15 row15_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* PREDECODE WIRE
* 60 um of metal along the rows at 0.12 fF/um
cwlow0 low0 vss 7.2f
cwlow1 low1 vss 7.2f
cwlow2 low2 vss 7.2f
cwlow3 low3 vss 7.2f
cwhigh0 high0 vss 7.2f
cwhigh1 high1 vss 7.2f
cwhigh2 high2 vss 7.2f
cwhigh3 high3 vss 7.2f

* READ
xpread read we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnread read we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* REPLICA ROW
* The dummy word line of the replica, with the gates of a real row. It rises in reads only, so the
* replica bitline stays precharged through a write and SAE cannot fire there whatever WE does
* around CLK falling.
xpdlowa dummy_low_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpdlowb dummy_low_n read vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpdlowc dummy_low_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xndlowa dummy_low_n clk dlow_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xndlowb dlow_s1 read dlow_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xndlowc dlow_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpdlow dummy_low_c dummy_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpdcut dummy_low sae dummy_low_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xndlow dummy_low dummy_low_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndcut dummy_low sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdrowa dummy_row_n dummy_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpdrowb dummy_row_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xndrowa dummy_row_n dummy_low drow_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xndrowb drow_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpdwl dwl dummy_row_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xndwl dwl dummy_row_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* DUMMY LOADS
* three more row inputs and the wire, as on a real low predecode line
xpdload0 vdd dummy_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xndload0 vss dummy_low vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpdload1 vdd dummy_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xndload1 vss dummy_low vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpdload2 vdd dummy_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xndload2 vss dummy_low vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
cwdlow dummy_low vss 7.2f
* The replica's two cells give four access gates; these give the other 28 of a real word line
xngate0 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate1 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate2 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate3 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate4 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate5 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate6 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate7 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate8 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate9 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate10 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate11 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate12 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate13 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate14 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate15 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate16 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate17 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate18 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate19 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate20 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate21 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate22 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate23 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate24 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate25 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate26 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xngate27 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
cwdwl dwl vss 6f

* PRECHARGE DUMMY ROW
* Same gates and sizes as a real row, so its word line falls with the real ones and PRE_N waits
* for it in reads and writes alike
xpplowa pre_low_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpplowb pre_low_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpplowc pre_low_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnplowa pre_low_n clk plow_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnplowb plow_s1 vdd plow_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnplowc plow_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpplow pre_low_c pre_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xppcut pre_low sae pre_low_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnplow pre_low pre_low_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnpcut pre_low sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpprowa pre_row_n pre_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpprowb pre_row_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnprowa pre_row_n pre_low prow_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnprowb prow_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xppwl pre_wl pre_row_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnpwl pre_wl pre_row_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* PRECHARGE DUMMY LOADS
* three more row inputs and the wire, as on a real low predecode line
xppload0 vdd pre_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnpload0 vss pre_low vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xppload1 vdd pre_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnpload1 vss pre_low vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xppload2 vdd pre_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnpload2 vss pre_low vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
cwplow pre_low vss 7.2f
* 32 access gates, as on a real word line
xnpgate0 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate1 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate2 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate3 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate4 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate5 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate6 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate7 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate8 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate9 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate10 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate11 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate12 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate13 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate14 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate15 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate16 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate17 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate18 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate19 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate20 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate21 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate22 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate23 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate24 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate25 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate26 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate27 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate28 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate29 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate30 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnpgate31 vss pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
cwpwl pre_wl vss 6f

* PRE_N DRIVER
* The NOR is skewed with a weak series pull-up, so precharge waits until the
* dummy word line is well below the gate threshold.
xnpreclk precharge clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnpredwl precharge pre_wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xppreclk pre_s clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xppredwl precharge pre_wl pre_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
* 4 um pull-up lifts 48 precharge gates and wire well ahead of the word line
xppre pre_n precharge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnpre pre_n precharge vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
.ends decoder
