* ----------------------------------------------------------------------------
* loop_start_calibrated.cir    loop_start's run deck with its calibrator
* ----------------------------------------------------------------------------
* Sourced by loop_start in its run folder, where signoff writes the deck that
* it runs, with the kit's models and the cells, as run.sp.
.include run.sp
acal   [above_d below_d rst_n_d clk_d] [fail_d locked_d code3_d code2_d code1_d code0_d] calibrator
.end
