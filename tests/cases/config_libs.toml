include = "signoff/domino.limits.toml"

# comment with lib = in it
[[corner]]
name = "tt_025C_1v80"
lib = ["lib/tt.lib"]

[[corner]]
name = "sf_125C_1v95"

[library]
lib = "not a corner"

[[corner]]
name = "ss_100C_1v60"
lib = ["lib/ss.lib"]
