.subckt bitcell bl blb wl vdd vss vpw
* access, kept off minimum size where the nfet mismatch factor is steep
xpg1 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
xpg2 blb wl qb vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 as=0.16 ad=0.16 ps=1.68 pd=1.68
* pull-down, cell ratio 1.5 against the access device for read stability
xpd1 q qb vss vpw sky130_fd_pr__nfet_01v8 w=0.82 l=0.18 as=0.24 ad=0.24 ps=2.22 pd=2.22
xpd2 qb q vss vpw sky130_fd_pr__nfet_01v8 w=0.82 l=0.18 as=0.24 ad=0.24 ps=2.22 pd=2.22
* pull-up, narrow and long so the access device wins a write at the fs die
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends bitcell
