Circuit: * mv_ebufn pin Z at tt_025C_1v80: constant-current charge with the driver off
mivolt point 1
reached             =  2.145014e-10 targ=  2.145014e-10 trig=  0.000000e+00
library ("mivolt_cells_tt_025C_1v80" {
    cell ("mv_ebufn") {{
        pin : Z ;; three_state
