include = "signoff/case.limits.toml"

[[bench]]
name = "hop"
deck = "benches/hop.sp"

[[spec]]
name = "latency"
figure = "hop.latency_edges"
min = 1
max = 1
about = "DIV edges to the bank"
