Whole converter on transistors, slow sine

.include $ROOT/benches/stimulus/converter_sine.inc
.include $ROOT/benches/converter_bench.inc

.end
