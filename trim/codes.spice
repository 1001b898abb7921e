* Per-die trim codes, indexed by the corner parameter die
* Each code is the one that gives the larger of the two smaller cell sigmas, read or write,
* from the margins bench on the schematic with 2 mismatch samples at each corner. The bench was
* run at code 7 (and at tt at code 2), which also gives code 0, and the sigma of each code in
* between was taken on the straight line through the two. Sample means, read / write:
*   die 1 (tt)  code 0 24.3 / 24.5   code 2 23.7 / 25.0   pick 0
*   die 2 (ss)  code 0 23.2 / 20.1   code 7 21.2 / 21.5   pick 6 (21.5 / 21.3)
*   die 3 (ff)  code 0 21.2 / 27.9   code 7 17.2 / 29.6   pick 0
*   die 4 (sf)  code 0 18.2 / 23.4   code 7 15.4 / 24.9   pick 0
*   die 5 (fs)  code 0 26.3 / 18.5   code 7 25.5 / 19.9   pick 7
.param code = {die == 1 ? 0 : die == 2 ? 6 : die == 3 ? 0 : die == 4 ? 0 : die == 5 ? 7 : 0}
