# Sizing table of the gate tests: @FIRST@ is the clock buffer's first stage, @EXTRA@ more entry keys

namespace eval ::weft::sizing {
    variable unit [dict create wn 605 wp 1660 l 150]
}

namespace eval ::weft::sizing {
    variable clkbuf [dict create \
        4 [dict create \
            2 [dict create stages {{@FIRST@} {wn 605 wp 1660}} taper 4 load 1 @EXTRA@]]]
    variable buf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 2 load 0]]
}
