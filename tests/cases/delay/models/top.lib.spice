* Model library for the delay bench's section expansion

.lib tt
.param corner_factor=1
.param mismatch_factor=1
+ skew=0
.include "cards/tt.spice"
.lib nested.lib.spice inner
* a comment inside the section
.include cards/common.spice
.endl tt

.lib ss
.param corner_factor=2
.include cards/ss.spice
.endl ss

.lib loop
.lib top.lib.spice loop
.endl loop

.lib cut
.include cards/cut.spice

.lib open
.include cards/open.spice
