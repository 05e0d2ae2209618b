.param ctrl_slow_line_rise=1.100e-09 ctrl_slow_line_fall=9.000e-10
.param ctrl_slow_tree_rise=1.500e-09 ctrl_slow_tree_fall=1.400e-09
.param ctrl_slow_sample_rise=8.000e-10 ctrl_slow_sample_fall=7.000e-10
.param ctrl_slow_clkc_rise=1.700e-09 ctrl_slow_clkc_fall=1.600e-09
.param ctrl_slow_code_rise=9.000e-10 ctrl_slow_code_fall=8.000e-10
.param ctrl_slow_done_rise=9.000e-10 ctrl_slow_done_fall=8.000e-10
.param ctrl_typ_line_rise=5.500e-10 ctrl_typ_line_fall=6.500e-10
.param ctrl_typ_tree_rise=8.000e-10 ctrl_typ_tree_fall=7.500e-10
.param ctrl_typ_sample_rise=4.000e-10 ctrl_typ_sample_fall=3.500e-10
.param ctrl_typ_clkc_rise=9.000e-10 ctrl_typ_clkc_fall=8.500e-10
.param ctrl_typ_code_rise=4.500e-10 ctrl_typ_code_fall=4.000e-10
.param ctrl_typ_done_rise=4.500e-10 ctrl_typ_done_fall=4.000e-10
.param ctrl_fast_line_rise=4.200e-10 ctrl_fast_line_fall=3.800e-10
.param ctrl_fast_tree_rise=5.500e-10 ctrl_fast_tree_fall=5.000e-10
.param ctrl_fast_sample_rise=3.000e-10 ctrl_fast_sample_fall=2.500e-10
.param ctrl_fast_clkc_rise=6.000e-10 ctrl_fast_clkc_fall=5.500e-10
.param ctrl_fast_code_rise=3.000e-10 ctrl_fast_code_fall=2.800e-10
.param ctrl_fast_done_rise=3.000e-10 ctrl_fast_done_fall=2.800e-10
.param ctrl_line_rise={vdd < 1.75 ? ctrl_slow_line_rise : vdd < 1.85 ? ctrl_typ_line_rise : ctrl_fast_line_rise}
.param ctrl_line_fall={vdd < 1.75 ? ctrl_slow_line_fall : vdd < 1.85 ? ctrl_typ_line_fall : ctrl_fast_line_fall}
.param ctrl_tree_rise={vdd < 1.75 ? ctrl_slow_tree_rise : vdd < 1.85 ? ctrl_typ_tree_rise : ctrl_fast_tree_rise}
.param ctrl_tree_fall={vdd < 1.75 ? ctrl_slow_tree_fall : vdd < 1.85 ? ctrl_typ_tree_fall : ctrl_fast_tree_fall}
