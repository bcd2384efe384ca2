# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres.
    # Provisional: equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load,
    # from bench/sizing/inv_fo4.sp, where tr = tf at P/N 2.599.
    variable unit [dict create wn 620 wp 1645 l 150]
}
