proc coitile::bias_diode_defaults {} {
    return [tail_source_defaults bias_diode]
}

# The edge cell's diode is drawn as the tail, from its own entry of the
# sizing table, so that the tail can be resized without moving VBP.
proc coitile::bias_diode_draw {{params {}}} {
    return [tail_source_draw [dict merge [bias_diode_defaults] $params]]
}
