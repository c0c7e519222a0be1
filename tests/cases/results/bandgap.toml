# results table test configuration: two rows
[[spec]]
name = "vref"
about = "V_REF in its window"
figure = "powerup.vref_v"
min = 1.0
max = 1.3
unit = "V"

[[spec]]
name = "agree"
about = "Model against transistors"
figure = "model.vref_err_uv"
max = 1000
unit = "uV"
