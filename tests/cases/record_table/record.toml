include = "tests/cases/record_table/limits.toml"

[[spec]]
name = "setting_step"
figure = "step_setting.step_mv"
min = 200
unit = "mV"
stretch = true
about = "output step under a chosen transient setting"
