Whole converter on transistors, DC inputs

.include $ROOT/benches/stimulus/converter_dc.inc
.include $ROOT/benches/converter_bench.inc

.end
