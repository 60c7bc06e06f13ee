* ============================================================================
* blocks_sizes.sp  capacitor sizes for tests/test_blocks.py
* ============================================================================
.param cf_half = 25u
.param cf_w = 50u  cf_l = {2*cf_half}  $ 50 um a side
