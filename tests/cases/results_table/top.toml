include = "limits.toml"

[[spec]]
name   = "settle_enable"
figure = "enable.settle_us"
max    = 50
unit   = "us"
about  = "Settling after EN rises"
