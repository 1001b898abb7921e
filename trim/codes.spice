* Per-die trim codes, indexed by the corner parameter die
* Written by `make trim` (trim/write_table.py) from the trim bench's picks. Do not edit by hand.
* die 1: picks 0 0, table 0
* die 2: picks 0 1, table 0
* die 3: picks 0 0, table 0
* die 4: picks 0 0, table 0
* die 5: picks 1 3, table 2
.param code = {die == 1 ? 0 : die == 2 ? 0 : die == 3 ? 0 : die == 4 ? 0 : die == 5 ? 2 : 0}
