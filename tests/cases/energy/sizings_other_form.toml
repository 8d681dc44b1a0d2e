[defaults.half_rail]
nti_half_n = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 1}
nti_half_p = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 1}
nti_inverter_n = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 1}
nti_inverter_p = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 1}
nti_shift = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 2}
nti_keep = {model = "pfet_01v8_hvt", w = 0.42, l = 0.15, m = 1}
pti_half_p = {model = "pfet_01v8_lvt", w = 0.42, l = 1, m = 1}
pti_half_n = {model = "nfet_01v8_lvt", w = 0.5, l = 0.15, m = 2}
pti_inverter_p = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 1}
pti_inverter_n = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 1}
pti_shift = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 2}
pti_keep = {model = "nfet_01v8", w = 0.42, l = 0.15, m = 1}

[[sizing]]
name = "plain_limited_keepers"
family = "half_rail"
form = "plain"
nti_limit = {model = "pfet_01v8_hvt", w = 0.42, l = 0.15, m = 1}
