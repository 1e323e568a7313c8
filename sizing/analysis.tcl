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
    step     1.5
    budget   1e-6
    cox      4.97e-3   ;# 6.945 nm oxide of the hv PMOS model (toxo)
    lov      34.7e-9   ;# gate overlap of the hv PMOS model (lov)
}
