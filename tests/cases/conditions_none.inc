* model bench test: no trim code at all
.param t_rise=10u vdd_ac=0 supply_start=0
