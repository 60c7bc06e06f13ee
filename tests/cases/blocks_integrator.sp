* ============================================================================
* blocks_integrator.sp  small parent netlist for tests/test_blocks.py
* ============================================================================
.include tests/cases/blocks_sizes.sp

.param cs_w = 36u  cs_l = 36u

.subckt blocks_integrator VDD VSS INP INN VGP VGN OUTP OUTN
XCSP CRP INP cap_cmim w={cs_w} l={cs_l}
XCSN CRN INN cap_cmim w={cs_w}
+ l={cs_l/2}
* feedback capacitors
XCFP VGP OUTP cap_cmim w={cf_w} l={cf_l}   $ 50 um a side
XCFN VGN OUTN cap_cmim w=50u l=50e-6
XSWP CRP VSS VGP VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends blocks_integrator
