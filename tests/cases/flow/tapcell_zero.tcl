tapcell -distance 0 -tapcell_master TAP
