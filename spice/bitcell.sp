.subckt bitcell bl blb wl vdd vss vpw
* access: minimum device, since a wider one costs write margin at fs for no read margin
xpg1 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.09075 ad=0.0588 ps=0.925 pd=0.7
xpg2 blb wl qb vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.09075 ad=0.0588 ps=0.925 pd=0.7
* pull-down: narrowest that keeps read cell sigma above 7 at sf and code 7 (0.55 um gave 6.6)
xpd1 q qb vss vpw sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 as=0.084 ad=0.09075 ps=0.88 pd=0.925
xpd2 qb q vss vpw sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 as=0.084 ad=0.09075 ps=0.88 pd=0.925
* pull-up: L 0.25, because one pull-up of every cell sits off across the full supply in standby and the
* kit's pfet at L 0.15 leaks about 30 nA/um at ff, 70 C; the weak pull-up also eases writes
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.0588 ad=0.1113 ps=0.7 pd=1.37
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.0588 ad=0.1113 ps=0.7 pd=1.37
.ends bitcell
