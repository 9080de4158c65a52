# Test input: a cell description that is not TOML
name = "sg13g2_garbled"
inputs = ["CLK", "D"
outputs = ["Q"]
