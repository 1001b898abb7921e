.subckt read_timing clk we rep sae vdd vss

* READ GATE
xpwe read we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwe read we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SENSE ENABLE
* SAE holds itself on until CLK falls. The replica bitline floats after the cut and leaks back up
* within microseconds at ff, which would otherwise let SAE fall and the word line fire again in a
* long high phase. REP sits next to the output, since it arrives last in a read.
xprep sae_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xphold sae_n sae sae_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpclk sae_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpread sae_n read vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnrep sae_n rep sae_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnhold sae_n sae sae_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnclk sae_s1 clk sae_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xnread sae_s2 read vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* DRIVER
* 16 sense-amplifier tails and reset pfets, 86 fF of SAE wire in the extracted columns, and the
* decoder's five word-line cut gates
xpsae sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnsae sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends read_timing
