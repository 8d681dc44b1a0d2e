chosen = "ratioed_short"

[defaults.ratioed]
nti_pull_down = {model = "nfet_01v8_lvt", w = 0.5, l = 0.25, m = 3}
nti_pull_up = {model = "pfet_01v8_hvt", w = 0.42, l = 2, m = 1}
pti_pull_up = {model = "pfet_01v8_lvt", w = 0.65, l = 0.35, m = 3}
pti_pull_down = {model = "nfet_01v8", w = 0.42, l = 4, m = 1}
inverter_n = {model = "nfet_01v8", w = 0.65, l = 0.15, m = 1}
inverter_p = {model = "pfet_01v8_hvt", w = 1, l = 0.15, m = 1}

[[sizing]]
name = "ratioed_drawn"
family = "ratioed"
