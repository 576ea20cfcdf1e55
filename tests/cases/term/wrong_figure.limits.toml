# a copy of the TERM_IV rows whose term_recover names a figure that no bench prints
[[spec]]
name = "term_low_tt"
figure = "term_dc.v_unit_v"
cell = "TERM_IV"
max = 0.55
corners = ["tt"]

[[spec]]
name = "term_low_ss"
figure = "term_dc.v_unit_v"
cell = "TERM_IV"
max = 0.49
corners = ["ss"]

[[spec]]
name = "term_headroom"
figure = "term_dc.v_unit_v"
cell = "TERM_IV"
min = 0.35

[[spec]]
name = "term_recover"
figure = "term_step.v_2ns_v"
cell = "TERM_IV"
min = 0.70
