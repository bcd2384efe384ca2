include = "signoff/weft.limits.toml"

[library]
cells = ["INVX1", "INVX2",
         "TAP"]
