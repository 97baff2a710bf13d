* model bench test: conditions with a trim code of 5 among other parameters
.param t_rise=10u vdd_ac=0 supply_start=0
.param pd_high=0 pd_low=0 pd_assert=1 pd_assert_edge=1n pd_release=2 pd_release_edge=1n
.param trim_code=5
etrim0 trim0 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
