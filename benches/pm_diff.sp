hinro pm_diff: differential loop gain at gain 1, held in phi2
* ----------------------------------------------------------------------------
* pm_diff.sp - differential loop gain, phase margin and crossover
* ----------------------------------------------------------------------------

.include converter_load.inc
.include pm_loop.inc
.end
