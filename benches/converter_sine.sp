Whole converter on transistors, slow sine

.param cal_en = 0
.include $ROOT/benches/stimulus/converter_sine.inc
.include $ROOT/benches/converter_bench.inc

.end
