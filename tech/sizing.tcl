# weft sizing table

namespace eval ::weft::sizing {
    # One unit is one N finger and one P finger, in nanometres.
    # Provisional: equal rise and fall at TT 1.80 V 25 C, fanout of 4,
    # from bench/sizing/inv_fo4.sp (see bench/sizing/README.md for the run).
    variable unit [dict create wn 570 wp 1455 l 150]
}
