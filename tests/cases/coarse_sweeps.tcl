# coarse sweep steps and a small mismatch sample, so that the recorded fixtures stay small
set ::andelay::characterise::vgs_step 0.03
set ::andelay::characterise::vds_step 0.1
set ::andelay::characterise::samples 12
set ::andelay::characterise::mismatch_step 0.05
