[[spec]]
name = "core_step_settling"
figure = "step.error_ua"
max = 0.36
unit = "uA"
about = "Core step"
