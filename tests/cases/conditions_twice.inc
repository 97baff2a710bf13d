* model bench test: two trim codes, so the default is ambiguous
.param trim_code=8
.param trim_code=4
