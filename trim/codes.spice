* Per-die trim codes, indexed by the corner parameter die
.param code = {die == 1 ? 2 : die == 2 ? 3 : die == 3 ? 1 : die == 4 ? 0 : die == 5 ? 4 : 0}
