[[spec]]
name   = "tempco"
figure = "tempco.tc_ppm"
max    = 60
unit   = "ppm/C"
about  = "Box temperature coefficient"

[[spec]]
name   = "model_agreement"
figure = "model.error_mv"
max    = 2
unit   = "mV"
about  = "Model against transistors"

[[spec]]
name   = "logic_reset"
figure = "logic.unknown_outputs"
max    = 0

[[spec]]
name   = "logic_route"
figure = "flow.violations"
max    = 0
about  = "Routing violations"
