.param trim_a=8 trim_b=7
