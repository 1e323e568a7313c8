# Hand-analysis inputs in SI units. Segment values stand until the extracted
# bus_segment replaces them.

bus {
    n        240
    r_seg    5.3       ;# 12 um of Metal2 at 0.2 um, 60 squares at 88 mohm (kit's Magic extraction table, typical)
    r_seg_wcs 6.2      ;# the same at 103 mohm (high-end table)
    c_x      1.7e-15   ;# 0.88 fF of wire (18.2 aF/um2 area, 34.8 aF/um perimeter, same table) and about 0.8 fF of off row-select junctions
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
