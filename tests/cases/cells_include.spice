* cells of a bench, with the pair included from beside this file
.include "gm_pair_shorted.spice"
