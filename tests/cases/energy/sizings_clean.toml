chosen = "limited_wide"

[defaults.ratioed]
nti_pull_down = {model = "nfet_01v8_lvt", w = 0.5, l = 0.25, m = 3}
nti_pull_up = {model = "pfet_01v8_hvt", w = 0.42, l = 2, m = 1}
pti_pull_up = {model = "pfet_01v8_lvt", w = 0.65, l = 0.35, m = 3}
pti_pull_down = {model = "nfet_01v8", w = 0.42, l = 4, m = 1}
inverter_n = {model = "nfet_01v8", w = 0.65, l = 0.15, m = 1}
inverter_p = {model = "pfet_01v8_hvt", w = 1, l = 0.15, m = 1}

[defaults.half_rail]
nti_half_n = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 1}
nti_half_p = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 1}
nti_inverter_n = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 1}
nti_inverter_p = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 1}
nti_shift = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 2}
nti_keep = {model = "pfet_01v8_hvt", w = 0.42, l = 0.15, m = 1}
nti_limit = {model = "pfet_01v8_hvt", w = 0.42, l = 0.15, m = 1}
nti_buffer_n = {model = "nfet_01v8", w = 0.42, l = 0.15, m = 1}
nti_buffer_p = {model = "pfet_01v8_hvt", w = 0.42, l = 0.15, m = 1}
pti_half_p = {model = "pfet_01v8_lvt", w = 0.42, l = 1, m = 1}
pti_half_n = {model = "nfet_01v8_lvt", w = 0.5, l = 0.15, m = 2}
pti_inverter_p = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 1}
pti_inverter_n = {model = "nfet_01v8_lvt", w = 0.42, l = 0.15, m = 1}
pti_shift = {model = "pfet_01v8_lvt", w = 0.42, l = 0.35, m = 2}
pti_keep = {model = "nfet_01v8", w = 0.42, l = 0.15, m = 1}
pti_limit = {model = "nfet_01v8", w = 0.42, l = 0.15, m = 1}
pti_buffer_n = {model = "nfet_01v8", w = 0.42, l = 0.15, m = 1}
pti_buffer_p = {model = "pfet_01v8_hvt", w = 0.42, l = 0.15, m = 1}

[[sizing]]
name = "ratioed_drawn"
family = "ratioed"

[[sizing]]
name = "ratioed_long_pull_up"
family = "ratioed"
nti_pull_up = {l = 4}

[[sizing]]
name = "plain_long_keepers"
family = "half_rail"
form = "plain"
nti_keep = {l = 1}
pti_keep = {l = 1}

[[sizing]]
name = "limited_wide"
family = "half_rail"
form = "limited"
nti_shift = {w = 0.5, m = 3}

[[sizing]]
name = "buffered_base"
family = "half_rail"
form = "buffered"
