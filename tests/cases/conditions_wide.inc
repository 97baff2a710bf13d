* model bench test: a trim code beyond four bits
.param trim_code=16
