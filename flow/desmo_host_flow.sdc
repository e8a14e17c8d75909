source $::env(DESMO_SDC)

set_timing_derate -late 1.05
set_timing_derate -early 0.95
