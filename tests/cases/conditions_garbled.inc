* model bench test: a trim code that is not a number
.param t_rise=10u vdd_ac=0 supply_start=0
.param trim_code=eight
