# CANDIDATES
# Floor plans of sizing/area.tcl, with the pair and tail entries that differ
# from the sizing table. Two pair fingers of 3.4 um keep the pair inside the
# drawn slice's right margin of 0.48 um.
candidates {
    C0 {plan stack}
    C1 {plan beside_load_and_tail tail {nf 2}}
    C2 {plan beside_tail tail {nf 2}}
    C3 {plan beside_tail tail {nf 2} pair {w 6.8 l 2.35 nf 2}}
    C4 {plan beside_tail tail {nf 2} pair {w 6.8 l 2.0 nf 2}}
    C5 {plan beside_tail tail {nf 2} pair {w 6.8 l 1.75 nf 2}}
    C6 {plan beside_tail tail {nf 2} pair {w 6.8 l 1.5 nf 2}}
    C7 {plan beside_tail tail {nf 2} pair {w 6.8 l 1.25 nf 2}}
    C8 {plan stacked_beside_tail}
    C9 {plan stacked_beside_tail pair {w 6.8 l 1.5 nf 2}}
}

# The candidate drawn in tcl/ and mag/
drawn C8

# ANCHORS
# Signoff figures of the drawn slice, C0, from the run of doc/column_slice.md
# (signoff run signoff/slice.toml, commit 5ddabbd). held, hold_gain, ktc and
# buffer split the noise total of the same run. A crossing takes the passives,
# pedestal and coupling of its parent corner.
run "signoff run signoff/slice.toml, commit 5ddabbd"
anchor_pair {w 8.0 l 2.0 nf 4}
anchors {
    tt {
        settling 464  gain_error 0.45  gain_track -0.130  pedestal_slope 0.186  coupling 0.0025
        pedestal 4.59  pedestal_mid -4.61  droop 0.039  supply_current 1.001  tail_current 1.001
        noise 424.6  held 200.1  hold_gain 1.445  ktc 289.1  buffer 310.9
    }
    ss_hot {
        settling 497  gain_error 0.40  gain_track -0.140  pedestal_slope 0.209  coupling 0.0023
        pedestal 4.71  pedestal_mid -4.41  droop 0.814  supply_current 1.001  tail_current 1.001
        noise 459.5  held 216.6  hold_gain 1.405  ktc 304.4  buffer 344.2
    }
    ff_cold {
        settling 433  gain_error 0.54  gain_track -0.118  pedestal_slope 0.137  coupling 0.0028
        pedestal 4.09  pedestal_mid -4.44  droop 0.089  supply_current 1.002  tail_current 1.002
        noise 383.4  held 178.1  hold_gain 1.493  ktc 265.8  buffer 276.2
    }
    ss_cold_low {
        parent ss_hot
        settling 470  gain_error 0.38
    }
    ff_hot_low {
        parent ff_cold
        settling 465  gain_error 0.42
        noise 496.9  held 227.4  hold_gain 1.485  ktc 337.6  buffer 364.5
    }
}

# 40 mismatch samples at tt, COL moving up after SMP falls (mV). each is the
# worst sample with COL moving down.
offset {
    mean -3.34  sigma 2.49  track_mean -0.62  each 12.00
}

# Threshold mismatch coefficients of the kit's mismatch models (mV um)
mismatch {
    sg13_hv_pmos 4.5
    sg13_hv_nmos 7.0
}

# Share of each electrical limit that a candidate's hand figure must keep to
# spare, because it is scaled from the drawn slice and leaves out the wiring
# of a new floor plan
margin 0.02
