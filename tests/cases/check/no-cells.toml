include = "signoff/weft.limits.toml"
[library]
layout = "x"
