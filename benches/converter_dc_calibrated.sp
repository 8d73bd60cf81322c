Whole converter on transistors, DC inputs near zero and at the ends, background calibration on

.param cal_en = 1
.include $ROOT/benches/stimulus/converter_dc_calibrated.inc
.include $ROOT/benches/converter_bench.inc

.end
