# coarse gate grid, so that the recorded gate fixtures stay small
set ::andelay::gate::vgs_step 0.1
set ::andelay::gate::vds_step 0.3
