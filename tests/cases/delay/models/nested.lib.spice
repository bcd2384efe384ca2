* Nested section for the delay bench's section expansion

.lib inner
.param inner_factor=3
.include ../cards/inner.spice
.endl inner
