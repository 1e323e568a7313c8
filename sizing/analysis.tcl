# Hand-analysis inputs in SI units. C_X comes from the extracted bus_segment
# (sizing/report.tcl); the segment resistance stays a hand estimate because the
# extracted segment has none.

bus {
    n        240
    r_seg    5.3       ;# 12 um of Metal2 at 0.2 um, 60 squares at 88 mohm (kit's Magic extraction table, typical)
    r_seg_wcs 6.2      ;# the same at 103 mohm (high-end table)
    c_eqa    2.5e-15   ;# gate area of the on gate, 0.51 um2 at 4.97 fF/um2
    c_ech    50e-15
}

buffer {
    c_out    100e-15
    c_wiring 20e-15    ;# output wiring, read switch and the output bus share
    c_band   100e-15   ;# the slice's two band-limiting cap_array instances, 2 x 2 units of 25 fF
    step     1.5
    budget   1e-6
    cox      4.97e-3   ;# 6.945 nm oxide of the hv PMOS model (toxo)
    lov      34.7e-9   ;# gate overlap of the hv PMOS model (lov)
    ibias    1e-6      ;# edge cell reference, the ibias source of benches/buffer_op.sp
}

# Crossings of the specification's range (-40 to 85 C, 3.3 V +-10%) for the
# bias margin rule
crossings {
    ss_cold     {process ss temp -40 vdd 3.3}
    ss_cold_low {process ss temp -40 vdd 2.97}
    ff_hot      {process ff temp 85 vdd 3.3}
    ff_hot_low  {process ff temp 85 vdd 2.97}
}
