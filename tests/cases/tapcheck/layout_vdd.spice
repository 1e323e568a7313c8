* tap, extracted by Magic
.subckt tap VDD
Cw0 VDD untied_substrate 7.2e-16
Rfloat0 untied_substrate 0 1e15
.ends tap
