# start.toml  Power-up state of the divider case
[[cell]]
name  = "ritog_tff2"
start = {ma = "0", mb = "vdd", s1 = "vdd", s2 = "0", d = "vdd"}
