.param trim_a=7 trim_b=7
