Whole converter on transistors, DC inputs

.param cal_en = 0
.include $ROOT/benches/stimulus/converter_dc.inc
.include $ROOT/benches/converter_bench.inc

.end
